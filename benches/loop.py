# ==============================================================================
# loop.py                Closed-loop transistor bench of the deskew loop
# ==============================================================================

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, spicekit
from model import dll_model

CELLS = ["dll_rx", "dll_pfd", "dll_cp", "dll_lf", "dll_vcdl", "dll_spine_drv",
         "dll_spine", "dll_div4", "dll_chk", "dll_decap", "dll_buf_load"]

PROBES = ["ref_in", "far", "rref", "rfb", "linein", "vctrl", "pass", "lead_ok",
          "lag_ok", "early", "up", "dn", "clk_div", "isup"]

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
EDGE_S         = 80e-12     # reference rise and fall at the pad
SOURCE_OHM     = 50.0       # reference source impedance
CONTROL_OHM    = 200.0      # drive of the control pins
SUPPLY_OHM     = 1.0        # analog supply feed
SUPPLY_HENRY   = 1e-9
LATE_S         = 350e-12    # preset start error, 300 ps and a margin
EMPTY_CYCLES   = 6          # line held empty before arming
WINDOW_CYCLES  = 30         # final window judged for lock
SETTLE_S       = 5e-12      # drift allowed across the final window
STEPS_PER_CYCLE = 100       # maximum time step of the closed loop, T/100
STEPS_REARM    = 50         # maximum time step of the arming run, no jitter judged
REARM_LATE     = 0.3        # arming run: line 1.3 periods long when it is armed again
OPEN_STEPS     = 50         # maximum time step of the open-loop table, T/50
OPEN_EMPTY     = 4          # open loop: cycles disarmed before each point
OPEN_SETTLE    = 5          # open loop: cycles armed at each point
OPEN_EDGE      = 4          # open loop: the edge after arming that is kept
OPEN_MHZ       = (600.0, 600.0, 400.0, 400.0)  # band tables: each range end at its own reference
WINDOW_V       = 0.35       # vctrl window, this far inside each rail
RUN_LIMIT_S    = 4800       # hang guard only, over twice the slowest CI loop run so far (35.6 min) with every core busy
SETTLE_NS      = 250        # settling time allowed after arming, 6 time constants at 4 MHz
LOGIC_CYCLES   = 64         # reset, register writes, bias wait, precharge and pump wait
STEPS_SEARCH   = 100        # maximum time step of a search run, as in the forced run
SETTLE_TOL_S   = 1e-12      # the model's error must be this small when the window opens
SETTLE_MARGIN  = 1.2        # search run: the model's settling time with this margin
NOMINAL_MHZ    = 500.0      # every corner's own reference; the forced band runs here
SEARCH_SPARE   = 1          # search run: tests allowed beyond the model's
RESET_CYCLES   = 2          # reference cycles before rst_n rises, t_rst in loop.sp
BAND_TAU       = 5          # band runs: settling allowed, in the model's loop time constants
BAND_SETTLE_MIN = 60        # band runs: fewest settling cycles, for the pump's slow pull on the line's bias
FORWARD_PATH   = f".include {spicekit.ROOT / 'benches' / 'loop_forward.spice'}\n"
STDCELLS       = spicekit.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist and corner
# ------------------------------------------------------------------------------
def corner_setup(corner, stand_ins=()):
    """Model header and cell netlist, from signoff when it runs the bench."""
    if os.environ.get("SIGNOFF_NETLIST"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header = spicekit.header(corner)
        vdd = spicekit.CORNERS[corner]["vdd"]
        cells = spicekit.cells(*[c for c in CELLS if c not in stand_ins])
    if stand_ins:
        cells += f".include {spicekit.ROOT / 'benches' / 'stand_ins.spice'}\n"
    cells += spicekit.cells("dll_core")
    return header, cells, vdd


def control(name, node, vdd, level=1, edges=()):
    """A control pin driven like a logic output, with real edges.

    edges lists (time, level) changes after the initial level.
    """
    if not edges:
        return f"v{name} {node}_s 0 {vdd if level else 0.0}\nr{name} {node}_s {node} {CONTROL_OHM}\n"
    points = [f"0 {vdd if level else 0.0}"]
    for t, new in edges:
        points.append(f"{t:.6e} {vdd if level else 0.0}")
        points.append(f"{t + 100e-12:.6e} {vdd if new else 0.0}")
        level = new
    return f"v{name} {node}_s 0 pwl({' '.join(points)})\nr{name} {node}_s {node} {CONTROL_OHM}\n"


def direct_run(header, cells, vdd, folder, name, pins, band, vpreset, period, steps, stop,
               timeout=None):
    """benches/loop_direct.sp in folder, with pins (vref, varm, vcp) in its stimulus.

    Returns the probe waveforms. steps counts time steps in period.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.spice").write_text(f"* written by the driver of {name}\n" + pins)
    text = spicekit.plain_deck("loop_direct", header, cells, vdd, band=int(band),
                               vpreset=f"{vpreset:.4f}", period=f"{period:.6e}",
                               steps=int(steps), t_stop=f"{stop:.6e}")
    spicekit.run(spicekit.save_written(text), folder, name, timeout=timeout or RUN_LIMIT_S)
    return waves(folder)


def pin_source(name, node, vdd, level, edges=()):
    """The source line of a control pin; its 200 ohm drive is in the deck."""
    return control(name, node, vdd, level, edges).splitlines()[0] + "\n"


def pulse_reference(period, vdd):
    """The reference at the source, 80 ps edges, rising a quarter period in."""
    half = period / 2 - EDGE_S
    return (f"vref ref_s 0 pulse(0 {vdd} {period / 4:.6e} {EDGE_S:.3e} {EDGE_S:.3e} "
            f"{half:.6e} {period:.6e})\n")


def waves(folder):
    return spicekit.read_wrdata(Path(folder) / "wave.txt", PROBES)


# ------------------------------------------------------------------------------
# Open-loop band table
# ------------------------------------------------------------------------------
def forward_delays(w, vdd, period):
    """Delay from the reference receiver to the feedback receiver, edge by edge."""
    mid = vdd / 2
    t = w["time"]
    rref = measure.crossings(t, w["rref"], mid, "rise")
    linein = measure.crossings(t, w["linein"], mid, "rise")
    rfb = measure.crossings(t, w["rfb"], mid, "rise")
    if len(linein) == 0 or len(rfb) == 0:
        raise BenchError("the line passed no edge")
    launch = []
    for edge in linein:
        before = rref[rref < edge]
        if len(before) == 0 or edge - before[-1] > period / 2:
            raise BenchError("a line edge has no reference edge to launch it")
        launch.append(before[-1])
    delay = measure.delays_by_count(np.asarray(launch), rfb)
    return np.asarray(launch[: len(delay)]), delay


def open_order(points, band):
    """vctrl of each open-loop point of one band, walked one step at a time.

    Even bands walk down and odd bands up, so a table read in band order is
    a serpentine, as when the bands ran in one transient.
    """
    return list(points if band % 2 else points[::-1])


def table_periods():
    """The reference period of each band's table, as OPEN_MHZ sets it."""
    return [1e-6 / mhz for mhz in OPEN_MHZ]


def band_periods(period):
    """One period for each of the four bands, from one period or four."""
    periods = np.asarray(period, dtype=float)
    if periods.ndim == 0:
        periods = np.full(4, float(periods))
    if periods.shape != (4,) or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("the open-loop table needs one positive period, or one for each band")
    return [float(p) for p in periods]


def open_loop(header, cells, vdd, period, folder, points):
    """Forward delay against vctrl in every band, one transient a band.

    period is one reference period for all four bands, or one for each.
    The four bands run side by side, one ngspice process each, in folders
    band0 to band3 under folder.
    """
    periods = band_periods(period)
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = {band: pool.submit(open_band, header, cells, vdd, periods[band],
                                  Path(folder) / f"band{band}", points, band)
                for band in range(4)}
        return {band: run.result() for band, run in runs.items()}


def open_band(header, cells, vdd, period, folder, points, band):
    """Forward delay against vctrl in one band, from one transient.

    Only the forward path is simulated, with the pump parked as the bias sink.
    Each point disarms the line, sets vctrl at once so the bias settles while
    the line empties, arms, and keeps the delay of edge OPEN_EDGE.
    """
    empty, settle = OPEN_EMPTY, OPEN_SETTLE
    cycles_each = empty + settle
    order = open_order(points, band)
    arm = []
    vpoints = [f"0 {order[0]:.4f}"]
    for i, v in enumerate(order):
        t_off = period * (0.6 + cycles_each * i)
        t_on = t_off + period * empty
        arm += [(t_off, 0), (t_on, 1)]
        vpoints += [f"{t_off:.6e} {vpoints[-1].split()[1]}",
                    f"{t_off + 1e-10:.6e} {v:.4f}"]
    # the line is closed after the last point, whose arrivals take up to two periods more
    arm.append((period * (0.6 + cycles_each * len(order)), 0))
    stop = period * (0.6 + cycles_each * len(order) + 2)

    pins = (pin_source("arm", "arm", vdd, 1, arm)
            + f"vhold vctrl 0 pwl({' '.join(vpoints)})\n")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.spice").write_text(
        f"* written by benches/loop.py: arm and vctrl of band {band}'s points\n" + pins)
    text = spicekit.plain_deck("open_loop", header, cells + FORWARD_PATH, vdd, band=band,
                               period=f"{period:.6e}", t_stop=f"{stop:.6e}",
                               steps=OPEN_STEPS, edge=f"{EDGE_S:.3e}")
    spicekit.run(text, folder, "open")
    w = spicekit.read_wrdata(Path(folder) / "open.txt", ["rref", "linein", "rfb"])

    t = w["time"]
    mid = vdd / 2
    rref = measure.crossings(t, w["rref"], mid, "rise")
    linein = measure.crossings(t, w["linein"], mid, "rise")
    rfb = measure.crossings(t, w["rfb"], mid, "rise")
    table = {}
    for i, v in enumerate(order):
        t_on = period * (0.6 + cycles_each * i + empty)
        t_end = t_on + period * settle
        launch = linein[(linein > t_on) & (linein < t_end)]
        arrive = rfb[(rfb > t_on) & (rfb < t_end + 2 * period)]
        delay = np.nan
        # a line too slow for the period swallows pulses, so its count pairing breaks
        keep = OPEN_EDGE - 1
        if len(launch) > keep and len(arrive) == len(launch):
            pads = [rref[rref < edge][-1] for edge in launch[: keep + 1]]
            d = arrive[: keep + 1] - np.asarray(pads)
            if np.all(d > 0) and abs(d[keep] - d[keep - 1]) < 0.02 * d[keep]:
                delay = d[keep]
        table[v] = delay
    return np.asarray([table[v] for v in points])


def checked_table(points, delays):
    """A band's vctrl points and delays as arrays, rejected unless usable."""
    points = np.asarray(points, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if points.size < 2 or points.size != delays.size:
        raise ValueError("a band's table needs two or more points, one delay each")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(delays)) and np.all(delays > 0)):
        raise ValueError("a band's table needs finite, positive delays")
    if np.any(np.diff(points) <= 0):
        raise ValueError("a band's table needs vctrl points in rising order")
    return points, delays


def refine(points, delays, step=0.005):
    """Resample a band's curve finely, interpolating 1/D.

    The line's delay goes as one over a current that is close to linear in
    vctrl, so 1/D interpolates far better than D on a coarse grid.
    """
    points, delays = checked_table(points, delays)
    fine = np.arange(points[0], points[-1] + 1e-9, step)
    return fine, 1.0 / np.interp(fine, points, 1.0 / delays)


def band_table(header, cells, vdd, period, folder, points=None):
    """Open-loop curves of every band, 50 mV past the window at both ends by default."""
    if points is None:
        points = np.round(np.linspace(0.30, vdd - 0.30, 7), 3)
    delays = open_loop(header, cells, vdd, period, Path(folder) / "open", points)
    curves = {}
    for band, values in delays.items():
        good = np.isfinite(values)
        if np.sum(good) >= 2:
            curves[band] = refine(points[good], values[good])
    if not curves:
        raise BenchError("no band passed clean edges at any vctrl point")
    return curves


def choose_preset(curves, period, late, vdd):
    """Band and preset vctrl, inside the pump's window where any band allows it.

    The table reaches 50 mV beyond the window at both ends, so a period just
    past a band's end is still found, but the loop should start inside it.
    """
    low, high = WINDOW_V, vdd - WINDOW_V
    inside, outside = [], []
    for band, curve in curves.items():
        try:
            chosen = measure.choose_band({band: curve}, period, late)
        except ValueError:
            continue
        points, delays = curve
        margin = min(delays.max() / period, period / delays.min())
        (inside if low <= chosen[1] <= high else outside).append((margin, chosen))
    for group in (inside, outside):
        if group:
            return max(group, key=lambda item: item[0])[1]
    raise BenchError(f"no band reaches {period * 1e9:.3f} ns and a start "
                     f"{late * 1e12:.0f} ps late")


# ------------------------------------------------------------------------------
# Closed-loop run and its figures
# ------------------------------------------------------------------------------
def rearm_loop(header, cells, vdd, period, band, vpreset, cycles, folder, steps=None):
    """Let the line run unlocked from vpreset, then empty it and arm, driving arm directly.

    The pump is held off while the line runs and enabled at the disarm,
    EMPTY_CYCLES before arming, with the detector held reset.
    """
    steps = steps or STEPS_REARM
    run_cycles = 10
    disarm_at = period * (run_cycles + 0.6)
    arm_at = disarm_at + period * EMPTY_CYCLES
    pins = (pulse_reference(period, vdd)
            + pin_source("arm", "arm", vdd, 1, [(disarm_at, 0), (arm_at, 1)])
            + pin_source("cp", "cp_en", vdd, 0, [(disarm_at, 1)]))
    w = direct_run(header, cells, vdd, folder, "loop", pins, band, vpreset, period, steps,
                   period * cycles)
    return w, arm_at


def loop_figures(w, vdd, period, arm_at):
    """Lock, static phase error, jitter and power from one closed-loop run."""
    if not period > 0:
        raise ValueError("the period must be positive")
    if not np.all(np.isfinite(w["pass"])):
        raise ValueError("the checker's pass probe holds non-finite samples")
    mid = vdd / 2
    t = w["time"]
    ref_in = measure.crossings(t, w["ref_in"], mid, "rise")
    # edges after arming only; any earlier run of the line has emptied by then
    far = measure.crossings(t, w["far"], mid, "rise")
    far = far[far > arm_at]
    linein = measure.crossings(t, w["linein"], mid, "rise")
    linein = linein[linein > arm_at]
    if len(linein) == 0 or len(far) < WINDOW_CYCLES + 2:
        raise BenchError(f"only {len(far)} edges reached the spine's far end")

    # pair each far-end edge with the pad edge that launched it; the line starts empty
    first = linein[0]
    before = ref_in[ref_in < first]
    if len(before) == 0:
        raise BenchError("the first line edge has no pad edge before it")
    k0 = len(before) - 1
    total = measure.delays_by_count(ref_in[k0:], far)
    periods = np.rint(total / period).astype(int)
    error = total - period

    window = error[-WINDOW_CYCLES:]
    one_period = bool(np.all(periods[-WINDOW_CYCLES:] == 1))
    settled = window_drift(error) < SETTLE_S

    # checker state in the middle of each reference cycle of the window
    t_judge = ref_in[-WINDOW_CYCLES - 1:-1] + period / 2
    passes = np.interp(t_judge, t, w["pass"]) > mid
    after_arm = ref_in[(ref_in > arm_at + 2 * period) & (ref_in < arm_at + 8 * period)] + period / 2
    failed_first = bool(np.any(np.interp(after_arm, t, w["pass"]) < mid))

    t1 = ref_in[-1]
    t0 = ref_in[-WINDOW_CYCLES - 1]
    power = measure.average_power(t, w["isup"], vdd, t0, t1)

    return {
        "locked": int(one_period and settled and bool(np.all(passes))),
        "spe_ps": abs(np.mean(window)) * 1e12,
        "spe_signed_ps": np.mean(window) * 1e12,
        "dj_pp_ps": measure.peak_to_peak(window) * 1e12,
        "power_mw": power * 1e3,
        "one_period": int(one_period),
        "settled": int(settled),
        "checker_passes": int(np.sum(passes)),
        "checker_failed_first": int(failed_first),
        "start_error_ps": error[0] * 1e12,
        "periods_final": int(periods[-1]),
    }, error


def settled_vctrl(w, vdd):
    """Mean vctrl over the final window of reference cycles."""
    t = w["time"]
    if len(w["vctrl"]) != len(t) or not np.all(np.isfinite(w["vctrl"])):
        raise ValueError("vctrl is garbled or of another length than time")
    ref_in = measure.crossings(t, w["ref_in"], vdd / 2, "rise")
    if len(ref_in) < WINDOW_CYCLES + 1:
        raise BenchError(f"only {len(ref_in)} reference edges, fewer than the window")
    inside = (t >= ref_in[-WINDOW_CYCLES - 1]) & (t <= ref_in[-1])
    return float(np.mean(w["vctrl"][inside]))


def window_drift(error):
    """Change of the mean error between the halves of the final window, in s."""
    error = np.asarray(error, float)
    if error.ndim != 1 or error.size < WINDOW_CYCLES or not np.all(np.isfinite(error)):
        raise ValueError(f"the error record needs {WINDOW_CYCLES} finite cycles or more")
    window = error[-WINDOW_CYCLES:]
    half = WINDOW_CYCLES // 2
    return float(abs(np.mean(window[:half]) - np.mean(window[half:])))


def first_correction(w, vdd, period, arm_at):
    """Sign of the first vctrl step after arming: +1 shortens the line."""
    t = w["time"]
    if len(t) == 0 or len(t) != len(w["vctrl"]) or not np.all(np.isfinite(w["vctrl"])):
        raise ValueError("vctrl is missing, garbled or of another length than time")
    if t[0] > arm_at or t[-1] < arm_at + 6 * period:
        raise ValueError("the record does not cover six periods after arming")
    v0 = np.interp(arm_at, t, w["vctrl"])
    v1 = np.interp(arm_at + 6 * period, t, w["vctrl"])
    return int(np.sign(v1 - v0))


def first_comparison(w, vdd, arm_at):
    """Sign of the detector's first comparison after arming: +1 asks for a shorter line.

    The first up and dn pulses after arming are compared by width, so the
    arming logic is judged apart from what the pump makes of its output.
    """
    t = w["time"]
    widths = {}
    for name in ("up", "dn"):
        rises = measure.crossings(t, w[name], vdd / 2, "rise")
        falls = measure.crossings(t, w[name], vdd / 2, "fall")
        rises = rises[rises > arm_at]
        if len(rises) == 0:
            raise BenchError(f"no {name} pulse after arming")
        ends = falls[falls > rises[0]]
        if len(ends) == 0:
            raise BenchError(f"the first {name} pulse after arming never ends")
        widths[name] = (rises[0], ends[0] - rises[0])
    # the comparison starts with whichever pulse rose first
    start = min(widths["up"][0], widths["dn"][0])
    up = widths["up"][1] if widths["up"][0] < start + 1e-9 else 0.0
    dn = widths["dn"][1] if widths["dn"][0] < start + 1e-9 else 0.0
    return int(np.sign(up - dn))


# ------------------------------------------------------------------------------
# Closed loop under dll_ctrl
# ------------------------------------------------------------------------------
LOGIC_PROBES = PROBES + ["arm", "lock", "cal_fail", "iddd", "band0", "band1", "cp_en", "top",
                         "rst_n"]


def choose_forced_band(curves, period, vdd):
    """Band that covers the period with its lock point farthest from v_mid.

    dll_ctrl starts acquisition from v_mid, so the start error is the band's
    delay there less one period. Returns the band and that error.
    """
    low, high = WINDOW_V, vdd - WINDOW_V
    best = None
    for band, (points, delays) in curves.items():
        inside = (points >= low - 1e-9) & (points <= high + 1e-9)
        if not inside.any():
            continue
        d = delays[inside]
        if not d.min() <= period <= d.max():
            continue
        error = float(np.interp(vdd / 2, points, delays)) - period
        if best is None or abs(error) > abs(best[1]):
            best = (band, error)
    if best is None:
        raise BenchError(f"no band covers {period * 1e9:.3f} ns inside the vctrl window")
    return best


def model_tables(corner):
    """dll_model on the committed tables model/params/CORNER.json."""
    path = spicekit.ROOT / "model" / "params" / f"{corner}.json"
    if not path.exists():
        raise BenchError(f"no model tables {path}")
    return dll_model.Loop.from_params(json.loads(path.read_text()))


def reach_window(points, delays, low, high):
    """A band's table carried out to both vctrl window ends along 1/D.

    The model bench keeps only points with clean open-loop edges, so a slow
    band's table can stop inside the window (band 2 at ff starts at 0.41 V).
    The missing end is extrapolated from the two nearest points, in 1/D as
    refine interpolates.
    """
    points, delays = checked_table(points, delays)
    inverse = 1.0 / delays

    if points[0] > low:
        slope = (inverse[1] - inverse[0]) / (points[1] - points[0])
        points = np.insert(points, 0, low)
        inverse = np.insert(inverse, 0, inverse[0] + slope * (low - points[1]))
    if points[-1] < high:
        slope = (inverse[-1] - inverse[-2]) / (points[-1] - points[-2])
        points = np.append(points, high)
        inverse = np.append(inverse, inverse[-1] + slope * (high - points[-2]))

    if not np.all(inverse > 0):
        raise ValueError("a band's table does not extend to a positive delay")
    return points, 1.0 / inverse


def committed_curves(corner):
    """Every band's delay against vctrl on the committed tables, over the whole window.

    The forced band is chosen on these. The closed run measures its own start
    error at arming, so only the choice rests on the tables.
    """
    model = model_tables(corner)
    low, high = model.window
    return {band: refine(*reach_window(points, delays, low, high))
            for band, (points, delays) in model.bands.items()}


def logic_build(folder):
    """dll_ctrl and its cosimulation wrapper compiled for d_cosim in folder."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH")
    sources = [spicekit.ROOT / "rtl" / "dll_ctrl.sv", spicekit.ROOT / "benches" / "dll_ctrl_cosim.sv"]
    folder.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run(["iverilog", "-g2012", "-o", "dll_ctrl.vvp", *map(str, sources)],
                          cwd=folder, capture_output=True, text=True, timeout=300)
    if proc.returncode != 0:
        raise BenchError("iverilog failed: " + proc.stdout + proc.stderr)


def logic_deck(header, cells, vdd, vddd, fref_mhz, settings):
    """benches/loop.sp with the corner, the cells and the bench's settings."""
    text = (spicekit.ROOT / "benches" / "loop.sp").read_text()
    title, body = text.split("\n", 1)
    marker = "* end of settings\n"
    if marker not in body:
        raise BenchError("loop.sp has lost its settings marker")
    overrides = "".join(f".param {name} = {value}\n" for name, value in settings.items())
    body = body.replace(marker, marker + overrides)
    head = (f"{header}\n.param vdd = {vdd}\n.param vddd = {vddd}\n.param fref_mhz = {fref_mhz}\n"
            f"{cells}\n.include {STDCELLS}\n")
    return f"{title}\n{head}{body}"


def closed_loop_logic(header, cells, vdd, vddd, fref_mhz, band, cycles, folder, steps=None):
    """Run the loop under dll_ctrl; return waves and the last arming time.

    With band None nothing is written to the register port and dll_ctrl
    searches by itself, otherwise band is forced.
    """
    folder = Path(folder)
    logic_build(folder)
    settings = {"force": 0 if band is None else 1, "band_code": 0 if band is None else int(band),
                "cycles": int(cycles), "steps": int(steps or STEPS_PER_CYCLE)}
    deck = spicekit.save_written(logic_deck(header, cells, vdd, vddd, fref_mhz, settings))
    spicekit.run(deck, folder, "loop", timeout=RUN_LIMIT_S)
    w = spicekit.read_wrdata(folder / "wave.txt", LOGIC_PROBES)
    rises = measure.crossings(w["time"], w["arm"], vddd / 2, "rise")
    if len(rises) == 0:
        raise BenchError("dll_ctrl never armed the loop")
    return w, float(rises[-1])


def band_at(w, vdd, at):
    """Band code on the line's band pins at time at."""
    if len(w["time"]) == 0 or not w["time"][0] <= at <= w["time"][-1]:
        raise ValueError("the record does not cover that time")
    bits = [np.interp(at, w["time"], w[name]) for name in ("band0", "band1")]
    if any(vdd * 0.2 < b < vdd * 0.8 for b in bits):
        raise BenchError("a band pin is between levels")
    return int(bits[0] > vdd / 2) + 2 * int(bits[1] > vdd / 2)


def logic_flags(w, vddd):
    """Levels of the logic's lock and cal_fail at the end of the run."""
    if len(w["time"]) == 0:
        raise ValueError("empty record")
    return int(w["lock"][-1] > vddd / 2), int(w["cal_fail"][-1] > vddd / 2)


# ------------------------------------------------------------------------------
# Search mode
# ------------------------------------------------------------------------------
def choose_mode(fref_mhz, mode=None):
    """forced at the corner's own reference, search away from it, unless mode is given."""
    if mode is not None:
        if mode not in ("forced", "search"):
            raise ValueError(f"unknown mode {mode!r}, not forced or search")
        return mode
    if not np.isfinite(fref_mhz) or not fref_mhz > 0:
        raise ValueError("the reference frequency must be positive")
    return "forced" if abs(fref_mhz - NOMINAL_MHZ) < 0.5 else "search"


def logic_level(w, name, at, vdd):
    """Level of a logic pin at time at, 0 or 1; a pin between levels is an error."""
    value = float(np.interp(at, w["time"], w[name]))
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite at {at * 1e9:.2f} ns")
    if 0.2 * vdd < value < 0.8 * vdd:
        raise BenchError(f"{name} is between levels at {at * 1e9:.2f} ns")
    return int(value > vdd / 2)


def search_tests(w, vddd):
    """Rising times of arm with the pump off, the search's tests in order."""
    t = w["time"]
    for name in ("arm", "cp_en"):
        if len(w[name]) != len(t):
            raise ValueError(f"{name} is of another length than time")
        if not np.all(np.isfinite(w[name])):
            raise ValueError(f"{name} holds non-finite samples")
    rises = measure.crossings(t, w["arm"], vddd / 2, "rise")
    return [float(at) for at in rises if not logic_level(w, "cp_en", at, vddd)]


def lock_time(w, vddd):
    """Time from reset release to the first rise of the logic's lock, None if it never rises."""
    t = w["time"]
    for name in ("rst_n", "lock"):
        if len(w[name]) != len(t):
            raise ValueError(f"{name} is of another length than time")
        if not np.all(np.isfinite(w[name])):
            raise ValueError(f"{name} holds non-finite samples")
    release = measure.crossings(t, w["rst_n"], vddd / 2, "rise")
    if len(release) != 1:
        raise BenchError(f"rst_n rose {len(release)} times, not once")
    rises = measure.crossings(t, w["lock"], vddd / 2, "rise")
    if np.any(rises < release[0]):
        raise BenchError("lock rose before the reset was released")
    if len(rises) == 0:
        return None
    return float(rises[0] - release[0])


def search_comparisons(w, vdd, vddd, period, tests):
    """What the first comparison of each search test saw.

    error is the first far-end edge after arming less the pad edge that
    launched it and one period, negative when the far end is early. early is
    the detector's flag half a period before arm falls, top the filter's top
    select and vctrl the filter voltage, both at arming.
    """
    t = w["time"]
    mid = vdd / 2
    ref_in = measure.crossings(t, w["ref_in"], mid, "rise")
    linein = measure.crossings(t, w["linein"], mid, "rise")
    far = measure.crossings(t, w["far"], mid, "rise")
    arm_falls = measure.crossings(t, w["arm"], vddd / 2, "fall")
    found = []
    for at in tests:
        launched = linein[linein > at]
        if len(launched) == 0:
            raise BenchError(f"no line edge after the test armed at {at * 1e9:.1f} ns")
        pads = ref_in[ref_in < launched[0]]
        arrivals = far[far > launched[0]]
        ends = arm_falls[arm_falls > at]
        if len(pads) == 0 or len(arrivals) == 0 or len(ends) == 0:
            raise BenchError(f"the test armed at {at * 1e9:.1f} ns has no pad edge, "
                             "far-end edge or end")
        found.append({
            "at": at,
            "error": float(arrivals[0] - pads[-1] - period),
            "early": logic_level(w, "early", ends[0] - period / 2, vdd),
            "top": logic_level(w, "top", at, vddd),
            "vctrl": float(np.interp(at, t, w["vctrl"])),
        })
    return found


def model_cold_lock(corner, fref_mhz):
    """Cold lock of dll_model on the committed tables model/params/CORNER.json.

    Returns the time from reset to the lock flag (None where the model does
    not lock), the band (None where the search fails) and the search tests.
    """
    model = model_tables(corner)
    period = 1e-6 / fref_mhz
    band, _, tests = dll_model.search(model, period)
    seconds, _ = dll_model.cold_lock_s(model, fref_mhz * 1e6, dll_model.logic_waits())
    return seconds, band, tests


def settle_allowance(model, band, v0, period):
    """Reference cycles allowed for settling after arming, from the model.

    The allowance is the model's time until its error stays within
    SETTLE_TOL_S, with SETTLE_MARGIN, and never over SETTLE_NS. It is
    SETTLE_NS where the model does not settle in band from v0.
    """
    if not np.isfinite(period) or not period > 0:
        raise ValueError("the period must be positive")
    most = int(np.ceil(round(SETTLE_NS * 1e-9 / period, 6)))
    errors, _, slipped = dll_model.settle(model, band, v0, period, most)
    errors = np.abs(np.asarray(errors, float))
    if slipped or errors.size < most or not np.all(np.isfinite(errors)) or errors[-1] > SETTLE_TOL_S:
        return most
    outside = np.flatnonzero(errors > SETTLE_TOL_S)
    needed = int(outside[-1]) + 1 if outside.size else 0
    return min(most, int(np.ceil(SETTLE_MARGIN * needed)))


def search_cycles(tests, settle, waits):
    """Reference cycles of a search run: reset, tests, acquisition, settling, window.

    dll_ctrl counts in clk_div cycles: the reset synchroniser and BIAS_WAIT,
    EMPTY_WAIT and READ_WAIT for every test, then EMPTY_WAIT and one cycle
    before the acquisition arms.
    """
    if int(tests) != tests or tests < 1 or int(settle) != settle or settle < 0:
        raise ValueError("a search run needs one test or more and a settling count")
    clocks = (dll_model.SYNC_STAGES + waits["BIAS_WAIT"]
              + int(tests) * (waits["EMPTY_WAIT"] + waits["READ_WAIT"])
              + waits["EMPTY_WAIT"] + 1)
    return RESET_CYCLES + clocks * dll_model.DIV + int(settle) + WINDOW_CYCLES + 2


# ------------------------------------------------------------------------------
# Static error in every band that covers the reference
# ------------------------------------------------------------------------------
def covering_bands(curves, period, vdd):
    """Lock point of every band whose delay spans the period inside the vctrl window."""
    low, high = WINDOW_V, vdd - WINDOW_V
    found = {}
    for band, (points, delays) in sorted(curves.items()):
        points, delays = checked_table(points, delays)
        inside = (points >= low - 1e-9) & (points <= high + 1e-9)
        v, d = points[inside], delays[inside]
        if v.size < 2 or not d.min() <= period <= d.max():
            continue
        if np.any(np.diff(d) >= 0):
            raise ValueError(f"band {band}'s delay does not fall as vctrl rises")
        # 1/D is close to linear in vctrl, as in refine
        found[int(band)] = float(np.interp(1 / period, 1 / d, v))
    return found


def band_cycles(model, band, v, period):
    """Reference cycles of a band run: empty line, settling, window.

    Settling is BAND_TAU of the model's time constants at v, never under
    BAND_SETTLE_MIN cycles.
    """
    gain = dll_model.cycle_gain(model, band, v)
    if not 0 < gain < 1:
        raise ValueError(f"band {band}: cycle gain {gain:.3g} at {v:.3f} V is outside 0 to 1")
    settle = max(BAND_SETTLE_MIN, int(np.ceil(-BAND_TAU / np.log(1 - gain))))
    return EMPTY_CYCLES + settle + WINDOW_CYCLES + 2


def band_run(header, cells, vdd, period, band, vpreset, cycles, folder, steps=None):
    """The loop in one band from vpreset, pump enabled, armed on an empty line.

    Returns the waves and the arming time.
    """
    enable_at = 0.6 * period
    arm_at = enable_at + EMPTY_CYCLES * period
    pins = (pulse_reference(period, vdd)
            + pin_source("arm", "arm", vdd, 0, [(arm_at, 1)])
            + pin_source("cp", "cp_en", vdd, 0, [(enable_at, 1)]))
    w = direct_run(header, cells, vdd, folder, "loop", pins, band, vpreset, period,
                   steps or STEPS_PER_CYCLE, period * cycles)
    return w, arm_at


def band_sweep(corner, header, cells, vdd, period, held, folder, steps=None, log=print):
    """Static error at the lock point of every other band that covers the period.

    held is the band of the bench's own run, which is not run again. Each
    band starts at its lock point on the committed tables.
    """
    model = model_tables(corner)
    points = covering_bands(committed_curves(corner), period, vdd)
    if held not in points:
        log(f"band {held} of the run does not cover the period on the committed tables")
    figures = {"bands_covering": len(points)}
    settled, worst = 1, None
    for band, vpreset in points.items():
        if band == held:
            continue
        cycles = band_cycles(model, band, vpreset, period)
        w, arm_at = band_run(header, cells, vdd, period, band, vpreset, cycles,
                             Path(folder) / f"band{band}", steps)
        judged, error = loop_figures(w, vdd, period, arm_at)
        judged["vctrl_settled"] = settled_vctrl(w, vdd)
        drift = window_drift(error)
        log(f"band {band}: from {vpreset:.3f} V, {cycles} cycles, settled at "
            f"{judged['vctrl_settled']:.3f} V, far end {judged['spe_signed_ps']:+.2f} ps, "
            f"drift {drift * 1e12:.2f} ps")
        figures[f"spe_band{band}_ps"] = judged["spe_signed_ps"]
        figures[f"vctrl_band{band}"] = judged["vctrl_settled"]
        figures[f"drift_band{band}_ps"] = drift * 1e12
        settled &= int(judged["one_period"] and drift < SETTLE_S)
        if worst is None or judged["spe_ps"] > worst:
            worst = judged["spe_ps"]
    figures["bands_run"] = sum(1 for band in points if band != held)
    figures["bands_settled"] = settled
    if worst is not None:
        figures["spe_bands_ps"] = worst
    return figures


def worst_error(figures):
    """The largest static error of the run and its band runs, magnitude in ps."""
    values = [figures["spe_ps"]] + [abs(value) for name, value in figures.items()
                                    if name.startswith("spe_band") and name.endswith("_ps")
                                    and name != "spe_bands_ps"]
    if not all(np.isfinite(values)):
        raise ValueError("a static error is not finite")
    return float(max(values))


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------
def cycles_needed(fref_mhz, rearm=False):
    """Reference cycles of a closed-loop run: empty line, settling, window."""
    if not fref_mhz > 0:
        raise ValueError("the reference frequency must be positive")
    before = EMPTY_CYCLES + (10 + EMPTY_CYCLES if rearm else 0)
    settle = int(np.ceil(SETTLE_NS * 1e-3 * fref_mhz * (1.2 if rearm else 1.0)))
    return before + settle + WINDOW_CYCLES + 2


def corner_vddd(vdd):
    """The logic's supply: the corner's vddd under signoff, else the analog level."""
    value = os.environ.get("SIGNOFF_VDDD")
    return float(value) if value else vdd


def run(corner, fref_mhz, folder, cycles=None, stand_ins=(), band=None, vpreset=None,
        rearm=False, steps=None, mode=None, log=print, bands=True):
    """Band choice, closed-loop run and figures at one corner and frequency.

    A forced run picks its band on the committed tables and forces it through
    dll_ctrl's register port. A search run writes nothing and leaves the band
    to dll_ctrl's own search. The rearm run drives arm directly, to test the
    detector's arming on its own.
    """
    started = time.monotonic()
    header, cells, vdd = corner_setup(corner, stand_ins)
    period = 1e-6 / fref_mhz
    folder = Path(folder)
    mode = "rearm" if rearm else choose_mode(fref_mhz, mode)
    if mode == "search" and band is not None:
        raise ValueError("a search run forces no band")

    start_error = None
    if rearm and (band is None or vpreset is None):
        curves = band_table(header, cells, vdd, period, folder)
        for number, (points, delays) in curves.items():
            coarse = slice(None, None, 30)
            log(f"band {number}: " + " ".join(
                f"{v:.2f}:{d * 1e9:.3f}" for v, d in zip(points[coarse], delays[coarse])))
        band, vpreset = choose_preset(curves, period, REARM_LATE * period, vdd)
    elif mode == "forced" and band is None:
        band, start_error = choose_forced_band(committed_curves(corner), period, vdd)
        log(f"band {band}, {start_error * 1e12:+.0f} ps at v_mid on the committed tables")

    figures = {}
    if rearm:
        cycles = cycles or cycles_needed(fref_mhz, rearm=True)
        w, arm_at = rearm_loop(header, cells, vdd, period, band, vpreset, cycles,
                               folder / "closed", steps)
        figures, error = loop_figures(w, vdd, period, arm_at)
        figures["vpreset"] = float(vpreset)
    elif mode == "forced":
        cycles = cycles or cycles_needed(fref_mhz) + LOGIC_CYCLES
        vddd = corner_vddd(vdd)
        w, arm_at = closed_loop_logic(header, cells, vdd, vddd, fref_mhz, band, cycles,
                                      folder / "closed", steps)
        figures, error = loop_figures(w, vdd, period, arm_at)
        lock, cal_fail = logic_flags(w, vddd)
        # the band that dll_ctrl drove on the line when it armed
        figures["band_pins"] = band_at(w, vdd, arm_at)
        if figures["band_pins"] != band:
            raise BenchError(f"dll_ctrl armed in band {figures['band_pins']}, not the forced {band}")
        figures["analog_locked"] = figures["locked"]
        figures["logic_lock"] = lock
        figures["cal_fail"] = cal_fail
        figures["locked"] = int(figures["locked"] and lock and not cal_fail)
        if start_error is not None:
            figures["start_from_table_ps"] = start_error * 1e12
    else:
        figures, error = search_run(corner, fref_mhz, header, cells, vdd, period, folder,
                                    cycles, steps, log)
        if error is None:
            return finish(figures, folder, corner, fref_mhz, period, mode, started, None)
        w, arm_at = figures.pop("waves")

    figures["first_correction"] = first_correction(w, vdd, period, arm_at)
    figures["first_comparison"] = first_comparison(w, vdd, arm_at)
    if band is not None:
        figures["band"] = int(band)
    figures["vctrl_settled"] = settled_vctrl(w, vdd)
    if not rearm and bands:
        figures.update(band_sweep(corner, header, cells, vdd, period, figures["band_pins"],
                                  folder, steps, log))
        figures["spe_run_ps"] = figures["spe_ps"]
        figures["spe_ps"] = worst_error(figures)
    return finish(figures, folder, corner, fref_mhz, period, mode, started, error)


def search_run(corner, fref_mhz, header, cells, vdd, period, folder, cycles, steps, log):
    """The closed loop under dll_ctrl's own search, with its figures.

    Returns the figures and the error record, None where the search ended
    without an acquisition. The waves and the last arming are left in the
    figures under waves.
    """
    vddd = corner_vddd(vdd)
    model_s, model_band, model_tests = model_cold_lock(corner, fref_mhz)
    figures = {}
    planned_tests = None
    if cycles is None:
        if model_s is None:
            raise BenchError(f"the model does not lock at {corner} and {fref_mhz:g} MHz, "
                             "so the run needs its cycles given")
        model = model_tables(corner)
        _, from_top, _ = dll_model.search(model, period)
        v0 = model.top if from_top else model.vdd / 2
        settle = settle_allowance(model, model_band, v0, period)
        planned_tests = model_tests
        figures["settle_allowed_ns"] = settle * period * 1e9
    steps = steps or STEPS_SEARCH

    # The run is sized on the model's tests. Should the transistors make more,
    # the window would fall in their acquisition, so the run is made again
    # with SEARCH_SPARE more tests.
    while True:
        if planned_tests is not None:
            cycles = search_cycles(planned_tests, settle, dll_model.logic_waits())
        w, arm_at = closed_loop_logic(header, cells, vdd, vddd, fref_mhz, None, cycles,
                                      folder / "closed", steps)
        tests = search_tests(w, vddd)
        if planned_tests is None or len(tests) <= planned_tests:
            break
        if planned_tests >= model_tests + SEARCH_SPARE:
            raise BenchError(f"the search made {len(tests)} tests, and the run was sized for "
                             f"{planned_tests}, the model's {model_tests} and {SEARCH_SPARE} more")
        log(f"the search made {len(tests)} tests against the model's {model_tests}, "
            f"so the run is made again for {model_tests + SEARCH_SPARE}")
        planned_tests = model_tests + SEARCH_SPARE
    figures["cycles"] = int(cycles)

    # per test log
    for number, seen in enumerate(search_comparisons(w, vdd, vddd, period, tests)):
        log(f"test {number}: armed at {seen['at'] * 1e9:.1f} ns, band "
            f"{band_at(w, vdd, seen['at'])}, top {seen['top']}, vctrl {seen['vctrl']:.3f} V, "
            f"far end {seen['error'] * 1e12:+.1f} ps, early {seen['early']}")
        if seen["top"]:
            figures["top_test_error_ps"] = seen["error"] * 1e12

    # search figures beside the model's
    lock, cal_fail = logic_flags(w, vddd)
    figures["band_pins"] = band_at(w, vdd, arm_at)
    figures["cal_fail"] = cal_fail
    figures["logic_lock"] = lock
    figures["search_tests"] = len(tests)
    to_lock = lock_time(w, vddd)
    if to_lock is not None:
        figures["lock_ns"] = to_lock * 1e9
    if model_s is not None:
        figures["model_tables_cold_lock_ns"] = model_s * 1e9
    figures["model_tables_band"] = -1 if model_band is None else model_band
    figures["model_tables_search_tests"] = model_tests

    # A search that fails, or ends on a test, leaves no acquisition to judge.
    if cal_fail or not tests or tests[-1] >= arm_at:
        figures["locked"] = 0
        return figures, None

    judged, error = loop_figures(w, vdd, period, arm_at)
    figures["analog_locked"] = judged.pop("locked")
    figures.update(judged)
    figures["locked"] = int(figures["analog_locked"] and lock and not cal_fail)
    figures["waves"] = (w, arm_at)
    return figures, error


def finish(figures, folder, corner, fref_mhz, period, mode, started, error):
    """Run time, the error record and figures.json beside the run."""
    figures["run_minutes"] = (time.monotonic() - started) / 60
    folder.mkdir(parents=True, exist_ok=True)
    if error is not None:
        np.savetxt(folder / "error.txt", error)
    record = dict(figures, corner=corner, fref_mhz=fref_mhz, period_s=period, mode=mode)
    (folder / "figures.json").write_text(json.dumps(record, indent=1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop deskew bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--fref-mhz", type=float,
                        default=float(os.environ.get("SIGNOFF_FREF_MHZ", 500)))
    parser.add_argument("--cycles", type=int, default=None)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--stand-in", default="", help="cells replaced by stand-ins")
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--vpreset", type=float, default=None)
    parser.add_argument("--steps", type=int, default=None, help="time steps a cycle")
    parser.add_argument("--rearm", action="store_true",
                        help="run the line unlocked near 1.4 periods, then disarm and arm")
    parser.add_argument("--no-bands", action="store_true",
                        help="skip the runs of the other bands that cover the reference")
    parser.add_argument("--mode", choices=["forced", "search"], default=None,
                        help="forced band or dll_ctrl's own search; by default forced at "
                             f"{NOMINAL_MHZ:g} MHz and search elsewhere")
    args = parser.parse_args(argv)

    stand_ins = tuple(s for s in args.stand_in.split(",") if s)
    figures = run(args.corner, args.fref_mhz, args.folder, args.cycles, stand_ins,
                  args.band, args.vpreset, args.rearm, args.steps, args.mode,
                  bands=not args.no_bands)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spicekit.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SimulationError, BenchError, ValueError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
