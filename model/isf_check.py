# ==============================================================================
# isf_check.py           Line stage jitter from kicks against seeded noise
# ==============================================================================

import argparse
import json
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from benches import loop, measure, spicekit
from model import isf

CORNER        = "tt"
TABLES        = spicekit.ROOT / "model" / "params" / f"{CORNER}.json"
SECTION       = "isf"
SETTLE_CYCLES = 24          # as the kick run: the bias has settled after arming
EDGES         = 301         # judged pad edges
SEED          = 1           # ngspice seed of the noisy run, .options seed

# stage outputs by their sense for a rising pad edge, and the kind that stands for them
STAGE_NETS = {
    "line_fall": ("xfwd.xline.n1", "xfwd.xline.n3", "xfwd.xline.n5", "xfwd.xline.n7"),
    "line_rise": ("xfwd.xline.n2", "xfwd.xline.n4", "xfwd.xline.n6", "xfwd.lineout"),
}

CPU_LINE = re.compile(r"^ngspice cpu time\s+([0-9.eE+-]+)\s+s\s*$", re.M)


class IsfCheckError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def read_tables(path, section=None):
    """The kick tables, either a section of a parameter file or a file of their own."""
    path = Path(path)
    if not path.exists():
        raise IsfCheckError(f"no tables file {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise IsfCheckError(f"{path}: not JSON ({err})") from None
    if section is not None:
        if not isinstance(data, dict) or section not in data:
            raise IsfCheckError(f"{path} has no '{section}' section; the kick tables are "
                                f"written by 'make tables'")
        data = data[section]
    if not isinstance(data, dict):
        raise IsfCheckError(f"{path}: the kick tables must be an object")
    for key in ("band", "vctrl", "fref", "nodes"):
        if key not in data:
            raise IsfCheckError(f"{path}: the kick tables have no '{key}'")
    fref, vctrl, band = data["fref"], data["vctrl"], data["band"]
    if not _number(fref) or fref <= 0:
        raise IsfCheckError(f"{path}: fref must be a positive frequency, not {fref!r}")
    if not _number(vctrl) or vctrl < 0:
        raise IsfCheckError(f"{path}: vctrl must be a voltage, not {vctrl!r}")
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 3:
        raise IsfCheckError(f"{path}: band must be 0 to 3, not {band!r}")
    return data


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def stage_node(tables, name):
    """Phases, sensitivity, bias instants, white density and count of one stage kind."""
    found = [n for n in tables.get("nodes", []) if isinstance(n, dict) and n.get("name") == name]
    if len(found) != 1:
        raise IsfCheckError(f"{len(found)} nodes named {name} in the kick tables, not one")
    node = found[0]
    try:
        arrays = {key: np.asarray(node[key], float)
                  for key in ("phase_s", "gamma_s_per_c", "instant_s", "white_a2_hz")}
        count = node["count"]
    except KeyError as err:
        raise IsfCheckError(f"{name}: no {err.args[0]} in the kick tables") from None
    except (TypeError, ValueError):
        raise IsfCheckError(f"{name}: garbled kick tables") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise IsfCheckError(f"{name}: count must be a positive integer, not {count!r}")
    return arrays, count


# ------------------------------------------------------------------------------
# Prediction from the kicks
# ------------------------------------------------------------------------------

def _sensitivity(phases, gamma):
    phases = np.asarray(phases, float)
    gamma = np.asarray(gamma, float)
    if phases.ndim != 1 or phases.size < 3 or phases.size != gamma.size:
        raise IsfCheckError("a sensitivity needs three or more phases, one gamma each")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(gamma))):
        raise IsfCheckError("a sensitivity must be finite")
    if np.any(np.diff(phases) <= 0):
        raise IsfCheckError("kick phases must rise")
    if not np.any(gamma != 0):
        raise IsfCheckError("a sensitivity of zero everywhere")
    return phases, gamma


def stage_density(phases, gamma, instants, white):
    """White density at the bias instant nearest the node's mean switching phase.

    The mean is weighted by gamma squared, the weight the density gets in the
    jitter, so it falls where the stage is switching. Returns (A^2/Hz, instant).
    """
    phases, gamma = _sensitivity(phases, gamma)
    instants = np.asarray(instants, float)
    white = np.asarray(white, float)
    if instants.ndim != 1 or instants.size < 1 or instants.size != white.size:
        raise IsfCheckError("one white density for each bias instant")
    if not (np.all(np.isfinite(instants)) and np.all(np.isfinite(white))):
        raise IsfCheckError("bias instants and densities must be finite")
    if np.any(np.diff(instants) <= 0):
        raise IsfCheckError("bias instants must rise")
    if np.any(white < 0):
        raise IsfCheckError("a noise density cannot be negative")
    weight = gamma ** 2
    middle = float(np.sum(weight * phases) / np.sum(weight))
    index = int(np.argmin(np.abs(instants - middle)))
    return float(white[index]), float(instants[index])


def stage_variance(phases, gamma, density, count):
    """Edge variance from count alike stages under a white density, s^2.

    Integrated as isf.node_terms does, with the sensitivity falling to zero
    half a phase step past each end of the kicks.
    """
    phases, gamma = _sensitivity(phases, gamma)
    if not (math.isfinite(density) and density >= 0):
        raise IsfCheckError(f"a noise density must be finite and not negative, not {density}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise IsfCheckError(f"a stage count must be a positive integer, not {count!r}")
    step = np.diff(phases).mean()
    grid = np.concatenate(([phases[0] - step / 2], phases, [phases[-1] + step / 2]))
    g = np.concatenate(([0.0], gamma, [0.0]))
    trapezoid = getattr(np, "trapezoid", None) or np.trapz
    return count * 0.5 * float(trapezoid(g ** 2, grid)) * density


def predicted_rms(variances):
    """rms of the summed stage variances, seconds."""
    variances = list(variances)
    if not variances:
        raise IsfCheckError("no stage variances to sum")
    if not all(math.isfinite(v) and v >= 0 for v in variances):
        raise IsfCheckError("a variance must be finite and not negative")
    return math.sqrt(sum(variances))


# ------------------------------------------------------------------------------
# Noise sources
# ------------------------------------------------------------------------------

def source_sigma(density, hold):
    """Standard deviation of a held Gaussian current with the given one-sided density.

    A value held for hold seconds has a low-frequency one-sided density of
    2 sigma^2 hold, so sigma = sqrt(S / (2 hold)).
    """
    if not (math.isfinite(density) and density >= 0):
        raise IsfCheckError(f"a noise density must be finite and not negative, not {density}")
    if not (math.isfinite(hold) and hold > 0):
        raise IsfCheckError(f"a hold time must be positive, not {hold}")
    return math.sqrt(density / (2 * hold))


def noise_sources(sigmas, hold, seed):
    """kicks.spice with one held Gaussian current into each net and the run's seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise IsfCheckError(f"an ngspice seed must be a positive integer, not {seed!r}")
    if not (math.isfinite(hold) and hold > 0):
        raise IsfCheckError(f"a hold time must be positive, not {hold}")
    if not sigmas:
        raise IsfCheckError("no noise sources")
    lines = ["* written by model/isf_check.py: one seeded Gaussian current a stage output",
             f".options seed={seed}"]
    for index, (net, sigma) in enumerate(sigmas.items(), 1):
        if not (math.isfinite(sigma) and sigma >= 0):
            raise IsfCheckError(f"{net}: sigma must be finite and not negative, not {sigma}")
        lines.append(f"i{index} 0 {net} dc 0 trrandom(2 {hold:.6e} 0 {sigma:.6e} 0)")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Edges of a run
# ------------------------------------------------------------------------------

def paired_delays(pad, far, first, count, nominal, period):
    """Delay of the far rising edge paired with each judged pad rising edge.

    The far edge is the only one within a quarter period of the pad edge
    plus the nominal delay, as isf.cycle_edges pairs them.
    """
    pad = np.asarray(pad, float)
    far = np.asarray(far, float)
    if pad.ndim != 1 or far.ndim != 1 or not np.all(np.isfinite(np.concatenate((pad, far)))):
        raise IsfCheckError("edge times must be finite")
    if not (period > 0 and nominal > 0):
        raise IsfCheckError("period and nominal delay must be positive")
    if count < 2 or first < 0:
        raise IsfCheckError("two or more judged edges, from a pad cycle at or after zero")
    if pad.size < first + count:
        raise IsfCheckError(f"{max(pad.size - first, 0)} judged pad edges, {count} asked")
    delays = []
    for cycle in range(first, first + count):
        near = far[np.abs(far - (pad[cycle] + nominal)) < period / 4]
        if near.size != 1:
            raise IsfCheckError(f"pad cycle {cycle}: {near.size} far edges near the nominal delay")
        delays.append(near[0] - pad[cycle])
    return np.array(delays)


def rms_about_mean(values):
    """rms of values about their mean."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise IsfCheckError("two or more finite values for an rms")
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


def remove_floor(total, floor):
    """total with the quiet run's floor removed in quadrature."""
    if not (math.isfinite(total) and math.isfinite(floor) and total >= 0 and floor >= 0):
        raise IsfCheckError("rms values must be finite and not negative")
    if floor > total:
        raise IsfCheckError(f"the quiet run's rms {floor:.3e} s exceeds the noisy run's "
                            f"{total:.3e} s")
    return math.sqrt(total ** 2 - floor ** 2)


def cpu_seconds(log):
    """CPU time that spicekit.run appends to a run's log."""
    found = CPU_LINE.findall(log)
    if not found:
        raise IsfCheckError("no CPU time in the run's log")
    return float(found[-1])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def transient(setup, folder, name, tables, sigmas, seed, edges):
    """One run of the forward path with the sources: waveforms, pad and far edges, CPU s."""
    header, cells, vdd = setup
    folder = Path(folder)
    # a waveform left by an earlier run must never be read as this one's
    if folder.exists():
        shutil.rmtree(folder)
    period = 1.0 / tables["fref"]
    stop = (SETTLE_CYCLES + edges + 1.5) * period
    text = noise_sources(sigmas, period / isf.STEPS, seed)
    w = isf.kick_deck(header, cells, vdd, folder, name, tables["band"], tables["vctrl"],
                      period, stop, text)
    t = w["time"]
    pad = measure.crossings(t, w["ref_in"], vdd / 2, "rise")
    far = measure.crossings(t, w["far"], vdd / 2, "rise")
    cpu = cpu_seconds((folder / f"{name}.log").read_text())
    return w, pad, far, cpu


def nominal_delay(w, pad, period, vdd):
    """Pad to far delay of the first judged edge, followed stage by stage."""
    if pad.size <= SETTLE_CYCLES:
        raise IsfCheckError("the quiet run ends before the first judged edge")
    edges = isf.chain_edges(w["time"], w, pad[SETTLE_CYCLES], period, vdd)
    return edges["far"][0] - pad[SETTLE_CYCLES]


def main(argv=None):
    parser = argparse.ArgumentParser(description="line stage jitter, kicks against seeded noise")
    parser.add_argument("--tables", default=None, help="kick tables at top level of a JSON file")
    parser.add_argument("--folder", default=f"build/isf_check/{CORNER}")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--edges", type=int, default=EDGES)
    args = parser.parse_args(argv)
    if args.edges < 2:
        raise IsfCheckError("two or more judged edges")

    if args.tables:
        tables = read_tables(args.tables)
    else:
        tables = read_tables(TABLES, SECTION)
    period = 1.0 / tables["fref"]
    hold = period / isf.STEPS

    # one density a kind, at the middle of its switching
    densities, variances, quiet, noisy = {}, [], {}, {}
    for kind, nets in STAGE_NETS.items():
        arrays, count = stage_node(tables, kind)
        if count != len(nets):
            raise IsfCheckError(f"{kind}: {count} stages in the tables, {len(nets)} in the line")
        density, instant = stage_density(arrays["phase_s"], arrays["gamma_s_per_c"],
                                         arrays["instant_s"], arrays["white_a2_hz"])
        densities[kind] = (density, instant)
        variances.append(stage_variance(arrays["phase_s"], arrays["gamma_s_per_c"],
                                        density, count))
        for net in nets:
            noisy[net] = source_sigma(density, hold)
            quiet[net] = 0.0
    kicks_rms = predicted_rms(variances)

    # quiet run first, for the nominal delay
    setup = loop.corner_setup(CORNER)
    vdd = setup[2]
    folder = Path(args.folder)
    w, pad, far, cpu_quiet = transient(setup, folder / "quiet", "quiet", tables, quiet,
                                       args.seed, args.edges)
    nominal = nominal_delay(w, pad, period, vdd)
    quiet_rms = rms_about_mean(paired_delays(pad, far, SETTLE_CYCLES, args.edges, nominal, period))
    w, pad, far, cpu_noisy = transient(setup, folder / "noisy", "noisy", tables, noisy,
                                       args.seed, args.edges)
    delays = paired_delays(pad, far, SETTLE_CYCLES, args.edges, nominal, period)
    noisy_rms = rms_about_mean(delays)
    transient_rms = remove_floor(noisy_rms, quiet_rms)

    print(f"corner = {CORNER}")
    print(f"band = {int(tables['band'])}")
    print(f"seed = {args.seed}")
    print(f"edges = {delays.size}")
    for kind, (density, instant) in densities.items():
        print(f"s_{kind}_a2_hz = {density:.4e}")
        print(f"s_{kind}_instant_ns = {instant * 1e9:.4f}")
        print(f"sigma_{kind}_ua = {source_sigma(density, hold) * 1e6:.4g}")
    print(f"delay_far_ns = {nominal * 1e9:.4f}")
    print(f"rj_quiet_fs = {quiet_rms * 1e15:.4g}")
    print(f"rj_noisy_ps = {noisy_rms * 1e12:.4g}")
    print(f"rj_transient_ps = {transient_rms * 1e12:.4g}")
    print(f"rj_transient_sd_ps = {transient_rms / math.sqrt(2 * (delays.size - 1)) * 1e12:.2g}")
    print(f"rj_kicks_ps = {kicks_rms * 1e12:.4g}")
    print(f"ratio = {transient_rms / kicks_rms:.4f}")
    print(f"cpu_quiet_s = {cpu_quiet:.1f}")
    print(f"cpu_noisy_s = {cpu_noisy:.1f}")
    print(f"cpu_runs_s = {cpu_quiet + cpu_noisy:.1f}")
    spicekit.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (IsfCheckError, isf.IsfError, spicekit.SimulationError, ValueError, KeyError,
            OSError) as err:
        print(f"isf check failed: {err}", file=sys.stderr)
        sys.exit(1)
