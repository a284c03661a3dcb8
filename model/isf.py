# ==============================================================================
# isf.py                 Edge sensitivity by charge kicks, noise by .noise
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import loop, measure, spicekit

STEPS          = 200        # time steps a cycle, as for jitter
KICKS          = 20         # kicks a node, one a cycle, in pairs of either sign
BIAS_POINTS    = 7          # .noise points over each node's switching
PILOT_CYCLES   = 24         # pilot run: the bias has settled after arming
FIRST_KICK     = 24         # kick run: first kicked cycle
KICK_WIDTH_S   = 2e-12      # base of the triangular kick
LEAD_SHARE     = 0.75       # kick window opens this share of the transition early
TRAIL_SHARE    = 0.25       # and closes this share late
WHITE_HZ       = 1e9        # the white level of a node's noise is read here
FREQ_LOW_HZ    = 1e3
FREQ_HIGH_HZ   = 2e9
POINTS_PER_DEC = 5


class IsfError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Node:
    name: str       # key in the tables
    net: str        # flattened net of the deck
    upstream: str   # net that drives the node's stage
    source: str     # share that the node's noise goes into
    count: int      # stages of the same kind in the path
    path: str       # how the loop passes it: allpass, highpass or lowpass
    charge: float   # kick, coulomb, a few mV on the node

# Path from the pad to the far end, in order. The receiver's input stage and
# output drive the detector as well as the line, so their noise is common to
# the pad and the loop cannot remove it. Everything after them is inside the
# loop. Each kick moves its node by a few mV and its edge by about 1 ps.
FORWARD = (
    Node("rx_n1",     "xfwd.xrx_ref.n1", "ref_in",          "rx",    1, "allpass",  0.05e-15),
    Node("rx_out",    "xfwd.rref",       "xfwd.xrx_ref.n1", "rx",    1, "allpass",  0.1e-15),
    Node("rx_b1",     "xfwd.xrx_ref.b1", "xfwd.rref",       "rx",    1, "highpass", 0.1e-15),
    Node("rx_buf",    "xfwd.rrefbuf",    "xfwd.xrx_ref.b1", "rx",    1, "highpass", 0.2e-15),
    Node("gate_lgb",  "xfwd.xpfd.lgb",   "xfwd.rrefbuf",    "gate",  1, "highpass", 0.05e-15),
    Node("gate_out",  "xfwd.linein",     "xfwd.xpfd.lgb",   "gate",  1, "highpass", 0.05e-15),
    Node("line_rise", "xfwd.xline.n4",   "xfwd.xline.n3",   "stage", 4, "highpass", 0.05e-15),
    Node("line_fall", "xfwd.xline.n5",   "xfwd.xline.n4",   "stage", 4, "highpass", 0.05e-15),
    Node("drv_g1",    "xfwd.xdrv.g1",    "xfwd.lineout",    "drv",   1, "highpass", 0.5e-15),
    Node("drv_g2",    "xfwd.xdrv.g2",    "xfwd.xdrv.g1",    "drv",   1, "highpass", 1e-15),
    Node("drv_g3",    "xfwd.xdrv.g3",    "xfwd.xdrv.g2",    "drv",   1, "highpass", 3e-15),
    Node("drv_near",  "xfwd.near",       "xfwd.xdrv.g3",    "drv",   1, "highpass", 6e-15),
)

# The feedback receiver reaches the output only through the loop, and only
# its input stage and output, which drive the detector. Its kicks ride on the
# forward kicks' cycles and are read at rfb against the far end.
FEEDBACK = (
    Node("fb_n1",  "xfwd.xrx_fb.n1", "far",            "rx_fb", 1, "lowpass", 0.05e-15),
    Node("fb_out", "xfwd.rfb",       "xfwd.xrx_fb.n1", "rx_fb", 1, "lowpass", 0.1e-15),
)

# Every net that the deck writes, in its wrdata order, and the chains of
# nets through which one rising pad edge travels.
WRITTEN = ("ref_in", "xfwd.xrx_ref.n1", "xfwd.rref", "xfwd.xrx_ref.b1", "xfwd.rrefbuf",
           "xfwd.xpfd.lgb", "xfwd.linein", "xfwd.xline.n1", "xfwd.xline.n2", "xfwd.xline.n3",
           "xfwd.xline.n4", "xfwd.xline.n5", "xfwd.lineout", "xfwd.xdrv.g1", "xfwd.xdrv.g2",
           "xfwd.xdrv.g3", "xfwd.near", "far", "xfwd.xrx_fb.n1", "xfwd.rfb",
           "xfwd.xline.pbias", "xfwd.xline.nbias")
CHAIN = WRITTEN[:20]
BIAS_NETS = ("xfwd.xline.pbias", "xfwd.xline.nbias")
NODES = FORWARD + FEEDBACK


# ------------------------------------------------------------------------------
# Edges of one pad cycle
# ------------------------------------------------------------------------------

def chain_edges(t, waves, start, period, vdd, chain=CHAIN):
    """Mid-supply crossing and its sense for each net, following one pad edge.

    Each net's edge is its first crossing after the edge of the net before it,
    less an eighth of a period, since a skewed stage can cross before its input.
    """
    mid = vdd / 2
    edges = {}
    before = start
    for net in chain:
        found = []
        for sense in measure.EDGES:
            times = measure.crossings(t, waves[net], mid, sense)
            times = times[times > before - period / 8]
            if times.size:
                found.append((times[0], sense))
        if not found:
            raise IsfError(f"{net} has no edge after {before * 1e9:.3f} ns")
        edges[net] = min(found)
        before = edges[net][0]
    return edges


def transition(t, v, at, sense, vdd, period):
    """Times at which a net passes 5% and 95% of its swing around one crossing."""
    inside = (t > at - period / 4) & (t < at + period / 4)
    tt, vv = t[inside], v[inside]
    low, high = 0.05 * vdd, 0.95 * vdd
    first, last = (low, high) if sense == "rise" else (high, low)
    before = measure.crossings(tt, vv, first, sense)
    after = measure.crossings(tt, vv, last, sense)
    before = before[before <= at]
    after = after[after >= at]
    if before.size == 0 or after.size == 0:
        raise IsfError(f"no full transition around {at * 1e9:.3f} ns")
    return float(before[-1]), float(after[0])


def kick_window(t5, t95):
    """Start and end of the kick phases around one transition."""
    span = t95 - t5
    if not span > 0:
        raise IsfError("a transition must take time")
    return t5 - LEAD_SHARE * span, t95 + TRAIL_SHARE * span


# ------------------------------------------------------------------------------
# Kick schedule
# ------------------------------------------------------------------------------

def schedule(windows, pad_cycle, first=FIRST_KICK, kicks=KICKS):
    """Cycle, phase and sign of every kick.

    windows maps a node to (start, end) in the pilot's pad cycle pad_cycle.
    Each phase gets a kick of either sign in two cycles running, so that the
    slow part of a kick's response, which the bias nodes carry into the
    cycles after it, cancels instead of piling up. Forward nodes take the
    cycles in turn, and each feedback node rides on the cycles of one forward
    node. Returns the kicks as (node, cycle, time, sign) and the cycle after
    the last.
    """
    forward = [n for n in FORWARD if n.name in windows]
    feedback = [n for n in FEEDBACK if n.name in windows]
    if len(feedback) > len(forward):
        raise IsfError("more feedback nodes than forward nodes to ride on")
    if kicks % 2:
        raise IsfError("kicks come in pairs")
    out = []
    cycle = first
    for index, node in enumerate(forward):
        rider = feedback[index] if index < len(feedback) else None
        for k in range(kicks // 2):
            share = (k + 0.5) / (kicks // 2)
            for sign in (1, -1):
                for each in filter(None, (node, rider)):
                    start, end = windows[each.name]
                    at = start + share * (end - start) + (cycle - pad_cycle) * windows["period"]
                    out.append((each.name, cycle, at, sign))
                cycle += 1
    return out, cycle


def kick_sources(kicks, nodes=NODES, width=KICK_WIDTH_S):
    """One triangular current pulse into its net for every kick."""
    by_name = {n.name: n for n in nodes}
    lines = ["* written by model/isf.py: one current pulse a kick"]
    for i, (name, _, at, sign) in enumerate(kicks):
        node = by_name[name]
        peak = 2 * sign * node.charge / width
        lines.append(f"ik{i} 0 {node.net} pwl(0 0 {at - width / 2:.6e} 0 {at:.6e} {peak:.6e} "
                     f"{at + width / 2:.6e} 0)")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Sensitivities from the kicked run
# ------------------------------------------------------------------------------

def cycle_edges(t, pad, out, vdd, period, cycles, delay):
    """Edge of out caused by each pad cycle's rising edge, found near its nominal delay."""
    mid = vdd / 2
    pad_edges = measure.crossings(t, pad, mid, "rise")
    out_edges = measure.crossings(t, out, mid, "rise")
    found = {}
    for c in cycles:
        if c >= pad_edges.size:
            raise IsfError(f"the run ends before pad cycle {c}")
        expect = pad_edges[c] + delay
        near = out_edges[np.abs(out_edges - expect) < period / 4]
        if near.size != 1:
            raise IsfError(f"pad cycle {c}: {near.size} edges near the nominal delay")
        found[c] = float(near[0] - pad_edges[c])
    return found


def sensitivities(kicks, far, rfb, nodes=NODES):
    """Edge shift per charge at every kick phase, seconds per coulomb.

    far and rfb map each cycle to the pad-to-far and pad-to-rfb delays. A
    forward kick is read at the far end, a feedback kick as the feedback
    receiver's own delay, rfb less far. Each phase is the half difference of
    its two kicks of opposite sign. Returns, for every node, the phases, the
    sensitivities and the pair means, which hold what the difference removes.
    """
    by_name = {n.name: n for n in nodes}
    rows = {}
    for name, cycle, at, sign in kicks:
        if by_name[name].path == "lowpass":
            delay = rfb[cycle] - far[cycle]
        else:
            delay = far[cycle]
        rows.setdefault(name, []).append((cycle, at, sign, delay))
    out = {}
    for name, taken in rows.items():
        node = by_name[name]
        taken.sort()
        if len(taken) % 2:
            raise IsfError(f"{name}: kicks not in pairs")
        phases, gamma, means = [], [], []
        for plus, minus in zip(taken[0::2], taken[1::2]):
            if plus[2] != 1 or minus[2] != -1 or minus[0] != plus[0] + 1:
                raise IsfError(f"{name}: a pair must be a positive kick, then a negative one")
            phases.append(plus[1])
            gamma.append((plus[3] - minus[3]) / (2 * node.charge))
            means.append((plus[3] + minus[3]) / 2)
        out[name] = (np.array(phases), np.array(gamma), np.array(means))
    return out


def settled_spread(values):
    """Peak-to-peak of the unkicked delays before the first kick, seconds."""
    values = np.asarray(list(values), float)
    if values.size < 2:
        raise IsfError("fewer than two unkicked cycles")
    return float(np.ptp(values))


# ------------------------------------------------------------------------------
# Noise into each node
# ------------------------------------------------------------------------------

def bias_instants(start, end, points=BIAS_POINTS):
    """Evenly spaced instants over a kick window, ends included."""
    return np.linspace(start, end, points)


def read_spectra(path, expected):
    """Spectra written one after another by wrdata with appendwrite."""
    path = Path(path)
    if not path.exists():
        raise IsfError(f"no noise file {path}")
    blocks, rows = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "frequency":
            if rows is not None:
                blocks.append(np.array(rows, float))
            rows = []
            continue
        if rows is None or len(words) != 2:
            raise IsfError(f"garbled noise line {line.strip()!r}")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise IsfError(f"garbled noise line {line.strip()!r}") from None
    if rows is not None:
        blocks.append(np.array(rows, float))
    if len(blocks) != expected:
        raise IsfError(f"{len(blocks)} spectra for {expected} bias points")
    for block in blocks:
        if (block.shape[0] < 2 or not np.all(np.isfinite(block)) or np.any(block[:, 1] < 0)
                or np.any(np.diff(block[:, 0]) <= 0)):
            raise IsfError("garbled noise spectrum")
    return blocks


def noise_deck_lines(points, fixed):
    """Force branches and the control loop of the noise deck.

    points is a list of (node, {net: volts}) in run order. Every forced net
    has a noiseless switch resistor into a source, open at 1 Tohm, so a run
    forces only its node and the node's upstream net. The current into the
    node's source is its short-circuit noise, for a one-ohm transresistance.
    """
    nets = sorted({net for _, volts in points for net in volts})
    tag = {net: f"f{i}" for i, net in enumerate(nets)}
    body = ["* written by model/isf.py: force branches, fixed levels and the noise runs"]
    for net in nets:
        body.append(f"rsw_{tag[net]} {net} n_{tag[net]} 1e12 noisy=0")
        body.append(f"vfo_{tag[net]} n_{tag[net]} 0 dc 0")
        body.append(f"hso_{tag[net]} s_{tag[net]} 0 vfo_{tag[net]} 1")
        body.append(f"rso_{tag[net]} s_{tag[net]} 0 1e6 noisy=0")
    for i, (net, volts) in enumerate(fixed.items()):
        body.append(f"vfix{i} {net} 0 dc {volts:.6f}")
    control = []
    for node, volts in points:
        for net, v in volts.items():
            control.append(f"alter rsw_{tag[net]} = 1e-3")
            control.append(f"alter vfo_{tag[net]} dc = {v:.6f}")
        control.append(f"noise v(s_{tag[node.net]}) vctl dec {POINTS_PER_DEC} "
                       f"{FREQ_LOW_HZ:g} {FREQ_HIGH_HZ:g}")
        control.append("setplot previous")
        control.append("wrdata isf_noise.txt onoise_spectrum")
        control.append("setplot const")
        for net in volts:
            control.append(f"alter rsw_{tag[net]} = 1e12")
    return "\n".join(body) + "\n", "\n".join(control) + "\n"


# ------------------------------------------------------------------------------
# Jitter of one node
# ------------------------------------------------------------------------------

def node_terms(phases, gamma, instants, spectra, f_white=WHITE_HZ, f_top=None):
    """Per-edge white variance and the slow noise's edge spectrum of one node.

    spectra holds (freq, A/rtHz) at each bias instant. The white level is the
    density at f_white, interpolated from the instants onto the kick phases.
    A kick window is taken as closed: the sensitivity falls to zero half a
    phase step past its ends. The white part moves each edge alone, so its
    variance is half the integral of gamma squared times the one-sided
    density. The slow part, the density above the white level below f_top,
    moves every edge of a window alike, so its weights add coherently.
    Returns (variance in s^2, frequencies, edge density in s^2/Hz).
    """
    phases = np.asarray(phases, float)
    gamma = np.asarray(gamma, float)
    instants = np.asarray(instants, float)
    if phases.size < 3 or phases.size != gamma.size or np.any(np.diff(phases) <= 0):
        raise IsfError("a sensitivity needs three or more rising phases")
    if instants.size != len(spectra) or instants.size < 2 or np.any(np.diff(instants) <= 0):
        raise IsfError("one spectrum for each rising bias instant")
    freq = np.asarray(spectra[0][:, 0], float)
    if any(s.shape != spectra[0].shape or np.any(s[:, 0] != freq) for s in spectra):
        raise IsfError("spectra on unlike frequency grids")
    if not freq[0] <= f_white <= freq[-1]:
        raise IsfError("the white frequency is outside the spectra")

    density = np.array([s[:, 1] ** 2 for s in spectra])           # A^2/Hz, instant x freq
    white = np.array([np.interp(np.log(f_white), np.log(freq), d) for d in density])
    slow = np.maximum(density - white[:, None], 0.0)

    step = np.diff(phases).mean()
    grid = np.concatenate(([phases[0] - step / 2], phases, [phases[-1] + step / 2]))
    g = np.concatenate(([0.0], gamma, [0.0]))
    w_at = np.interp(grid, instants, white)
    trapezoid = getattr(np, "trapezoid", None) or np.trapz
    variance = 0.5 * float(trapezoid(g ** 2 * w_at, grid))

    # the first point at or past f_top is kept, so the band's top is inside
    top = f_top if f_top is not None else freq[-1]
    keep = freq <= freq[np.searchsorted(freq, top)] if top < freq[-1] else np.ones(freq.size, bool)
    weights = []
    for column in slow[:, keep].T:
        amplitude = np.sqrt(np.interp(grid, instants, column))
        weights.append(float(trapezoid(g * amplitude, grid)) ** 2)
    return variance, freq[keep], np.array(weights)


# ------------------------------------------------------------------------------
# Jitter of the path in the loop
# ------------------------------------------------------------------------------

def transfer(path, freq, bandwidth):
    """Share of an edge-time density that reaches the output through the loop."""
    freq = np.asarray(freq, float)
    ratio = (freq / bandwidth) ** 2
    if path == "allpass":
        return np.ones_like(freq)
    if path == "highpass":
        return ratio / (1 + ratio)
    if path == "lowpass":
        return 1 / (1 + ratio)
    raise IsfError(f"unknown loop path {path!r}")


def band_grid(f_low=10e3, f_high=250e6, points=400):
    return np.geomspace(f_low, f_high, points)


def node_density(term, bandwidth, fref, grid):
    """One-sided density of the output edge time from one node, s^2/Hz.

    The white variance is spread evenly from zero to half the reference, as
    the edge-time density of independent edges. Every stage of the node's
    kind adds its own.
    """
    grid = np.asarray(grid, float)
    if not (bandwidth > 0 and fref > 0 and grid[-1] <= fref / 2):
        raise IsfError("bandwidth and reference must be positive, band inside fref/2")
    shape = transfer(term["path"], grid, bandwidth)
    density = 2 * term["white_s2"] / fref * np.ones_like(grid)
    freq = np.asarray(term["freq"], float)
    slow = np.asarray(term["slow_s2_hz"], float)
    if freq.size != slow.size or freq.size < 2 or not (freq[0] <= grid[0] and grid[-1] <= freq[-1]):
        raise IsfError(f"{term['name']}: the slow spectrum does not span the band")
    logged = np.interp(np.log(grid), np.log(freq), np.log(np.maximum(slow, 1e-300)))
    density = density + np.exp(logged)
    return term["count"] * density * shape


def path_density(isf, bandwidth, fref, grid):
    """Output edge-time density of every source, s^2/Hz."""
    out = {}
    for term in isf["nodes"]:
        out[term["source"]] = out.get(term["source"], 0.0) + node_density(term, bandwidth,
                                                                          fref, grid)
    return out


def path_jitter(isf, bandwidth, fref, grid=None):
    """rms jitter of every source from 10 kHz to 250 MHz, seconds."""
    grid = band_grid() if grid is None else np.asarray(grid, float)
    trapezoid = getattr(np, "trapezoid", None) or np.trapz
    return {source: math.sqrt(float(trapezoid(density, grid)))
            for source, density in path_density(isf, bandwidth, fref, grid).items()}


# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

def kick_deck(header, cells, vdd, folder, name, band, vctrl, period, stop, kicks_text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kicks.spice").write_text(kicks_text)
    text = spicekit.plain_deck("model_isf", header, cells + loop.FORWARD_PATH, vdd,
                               band=int(band), vc=f"{vctrl:.4f}", period=f"{period:.6e}",
                               t_stop=f"{stop:.6e}", steps=STEPS)
    spicekit.run(spicekit.save_written(text), folder, name)
    return spicekit.read_wrdata(folder / "isf.txt", list(WRITTEN))


def pilot(header, cells, vdd, folder, band, vctrl, period):
    """Edges, transitions and kick windows of every node in a late pad cycle."""
    w = kick_deck(header, cells, vdd, Path(folder) / "pilot", "pilot", band, vctrl, period,
                  (PILOT_CYCLES + 1.5) * period, "* pilot: no kicks\n")
    t = w["time"]
    pad = measure.crossings(t, w["ref_in"], vdd / 2, "rise")
    cycle = PILOT_CYCLES - 3
    if pad.size <= cycle + 1:
        raise IsfError("the pilot ends too early")
    edges = chain_edges(t, w, pad[cycle], period, vdd)
    windows = {"period": period}
    for node in NODES:
        at, sense = edges[node.net]
        windows[node.name] = kick_window(*transition(t, w[node.net], at, sense, vdd, period))
    delays = {"far": edges["far"][0] - pad[cycle], "rfb": edges["xfwd.rfb"][0] - pad[cycle]}
    bias = {net: float(np.mean(w[net][(t > pad[cycle]) & (t < pad[cycle] + period)]))
            for net in BIAS_NETS}
    return w, pad, cycle, edges, windows, delays, bias


def noise_points(w, windows):
    """Voltages of each node and its upstream net at its bias instants."""
    t = w["time"]
    points = []
    instants = {}
    for node in NODES:
        start, end = windows[node.name]
        times = bias_instants(start, end)
        instants[node.name] = times
        for at in times:
            volts = {node.net: float(np.interp(at, t, w[node.net])),
                     node.upstream: float(np.interp(at, t, w[node.upstream]))}
            points.append((node, volts))
    return points, instants


def noise_run(header, cells, vdd, folder, band, vctrl, points, bias):
    """Short-circuit noise of each node at each of its bias points."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "isf_noise.txt"
    # wrdata appends, so a spectrum left by an earlier run would be read as this one's
    if out.exists():
        out.unlink()
    fixed = dict(bias)
    fixed["xfwd.xpfd.arm1"] = vdd
    branches, control = noise_deck_lines(points, fixed)
    (folder / "force.spice").write_text(branches)
    text = spicekit.plain_deck("model_isf_noise", header, cells, vdd,
                               band=int(band), vc=f"{vctrl:.4f}")
    if "* noise runs\n" not in text:
        raise IsfError("model_isf_noise.sp has no '* noise runs' line")
    text = text.replace("* noise runs\n", control)
    spicekit.run(text, folder, "isf_noise")
    return read_spectra(out, len(points))


def characterise(header, cells, vdd, folder, band, vctrl, fref):
    """Sensitivity and noise of every node at one band's lock point."""
    folder = Path(folder)
    period = 1.0 / fref
    w, pad, cycle, edges, windows, delays, bias = pilot(header, cells, vdd, folder, band,
                                                         vctrl, period)
    pilot_pad = pad[cycle]
    kicks, last = schedule(windows, cycle)
    kw = kick_deck(header, cells, vdd, folder / "kicks", "kicks", band, vctrl, period,
                   (last + 1.5) * period, kick_sources(kicks))
    t = kw["time"]
    unkicked = list(range(FIRST_KICK - 3, FIRST_KICK))
    cycles = sorted(set(unkicked) | {c for _, c, _, _ in kicks})
    far = cycle_edges(t, kw["ref_in"], kw["far"], vdd, period, cycles, delays["far"])
    rfb = cycle_edges(t, kw["ref_in"], kw["xfwd.rfb"], vdd, period, cycles, delays["rfb"])
    gamma = sensitivities(kicks, far, rfb)
    rest_far = float(np.mean([far[c] for c in unkicked]))
    rest_rx = float(np.mean([rfb[c] - far[c] for c in unkicked]))

    points, instants = noise_points(w, windows)
    spectra = noise_run(header, cells, vdd, folder / "noise", band, vctrl, points, bias)

    nodes = []
    for i, node in enumerate(NODES):
        taken = spectra[i * BIAS_POINTS:(i + 1) * BIAS_POINTS]
        at, values, means = gamma[node.name]
        # kick times run on from the pilot's cycle; fold them back onto it
        pair_cycles = sorted({c for n, c, _, s in kicks if n == node.name and s == 1})
        phases = at - (np.array(pair_cycles) - cycle) * period
        rest = rest_rx if node.path == "lowpass" else rest_far
        variance, freq, slow = node_terms(phases, values, instants[node.name], taken,
                                          f_top=fref / 2)
        white_at = [float(np.interp(np.log(WHITE_HZ), np.log(s[:, 0]), s[:, 1] ** 2))
                    for s in taken]
        nodes.append({
            "name": node.name, "net": node.net, "source": node.source, "count": node.count,
            "path": node.path, "sense": edges[node.net][1],
            "phase_s": (phases - pilot_pad).tolist(), "gamma_s_per_c": values.tolist(),
            "pair_mean_shift_s": (means - rest).tolist(),
            "instant_s": (instants[node.name] - pilot_pad).tolist(),
            "white_a2_hz": white_at, "white_s2": variance,
            "freq": freq.tolist(), "slow_s2_hz": slow.tolist(),
        })
    return {
        "band": int(band), "vctrl": float(vctrl), "fref": float(fref),
        "delay_far_s": delays["far"], "delay_rfb_s": delays["rfb"],
        "bias": bias, "settled_spread_s": settled_spread(far[c] for c in unkicked),
        "nodes": nodes,
    }
