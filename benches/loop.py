# ==============================================================================
# loop.py                Closed-loop transistor bench of the deskew loop
# ==============================================================================

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from benches import measure, spicekit

CELLS = ["dll_rx", "dll_pfd", "dll_cp", "dll_lf", "dll_vcdl", "dll_spine_drv",
         "dll_spine", "dll_div4", "dll_chk", "dll_decap"]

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
STEPS_PER_CYCLE = 200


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


def control(name, node, level, vdd, t_rise=None):
    """A control pin driven like a logic output, with a real edge."""
    if t_rise is None:
        value = vdd if level else 0.0
        return f"v{name} {node}_s 0 {value}\nr{name} {node}_s {node} {CONTROL_OHM}\n"
    start, end = (0.0, vdd) if level else (vdd, 0.0)
    return (f"v{name} {node}_s 0 pwl(0 {start} {t_rise:.6e} {start} "
            f"{t_rise + 100e-12:.6e} {end})\nr{name} {node}_s {node} {CONTROL_OHM}\n")


def stimulus(period, vdd, band, arm_at, disarm_at=None, rearm_at=None, pump=1):
    """Reference, supply and control pins around one dll_core."""
    half = period / 2 - EDGE_S
    lines = [
        f"vsup vdd_s 0 {vdd}",
        f"vmeas vdd_s vdd_m 0",
        f"rsup vdd_m vdd_l {SUPPLY_OHM}",
        f"lsup vdd_l vdda {SUPPLY_HENRY}",
        f"vref ref_s 0 pulse(0 {vdd} {period / 4:.6e} {EDGE_S:.3e} {EDGE_S:.3e} "
        f"{half:.6e} {period:.6e})",
        f"rref ref_s ref_in {SOURCE_OHM}",
        "cpad ref_in 0 50f",
    ]
    text = "\n".join(lines) + "\n"
    text += control("b0", "band0", band & 1, vdd)
    text += control("b1", "band1", band >> 1 & 1, vdd)
    text += control("cp_en", "cp_en", pump, vdd)
    for pin in ("line_en", "rx_en", "spine_en", "chk_en"):
        text += control(pin, pin, 1, vdd)
    for pin in ("preset", "prechg", "top"):
        text += control(pin, pin, 0, vdd)

    if disarm_at is None:
        text += control("arm", "arm", 1, vdd, arm_at) if arm_at > 0 else control("arm", "arm", 1, vdd)
    else:
        text += (f"varm arm_s 0 pwl(0 0 {arm_at:.6e} 0 {arm_at + 1e-10:.6e} {vdd} "
                 f"{disarm_at:.6e} {vdd} {disarm_at + 1e-10:.6e} 0 "
                 f"{rearm_at:.6e} 0 {rearm_at + 1e-10:.6e} {vdd})\n"
                 f"rarm arm_s arm {CONTROL_OHM}\n")

    text += ("xcore ref_in far arm band0 band1 preset prechg top cp_en line_en rx_en "
             "spine_en chk_en pass lead_ok lag_ok early clk_div vdda 0 dll_core\n")
    text += "cclk clk_div 0 10f\n"
    return text


def probe_vectors():
    return ("v(ref_in) v(far) v(xcore.rref) v(xcore.rfb) v(xcore.linein) "
            "v(xcore.vctrl) v(pass) v(lead_ok) v(lag_ok) v(early) v(xcore.up) "
            "v(xcore.dn) v(clk_div) i(vmeas)")


def deck(title, header, cells, body, stop, step, extra_control="", ic=""):
    return (
        f"{title}\n{header}\n{cells}\n{body}\n{ic}\n"
        ".options method=trap reltol=1e-3\n"
        ".control\n"
        "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
        f"{extra_control}"
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}\n"
        f"wrdata wave.txt {probe_vectors()}\n"
        ".endc\n.end\n"
    )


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


def open_loop(header, cells, vdd, period, band, folder, points):
    """Forward delay against vctrl in one band, each point from an empty line."""
    arm_at = period * 2.6
    stop = arm_at + period * 6
    body = stimulus(period, vdd, band, arm_at, pump=0)
    # vctrl is held by the bench, so the pump is parked
    body += f"vhold vctrl_h 0 {points[0]:.4f}\nrhold vctrl_h xcore.vctrl 1\n"
    runs = ""
    for i, v in enumerate(points):
        runs += (f"alter vhold dc={v:.4f}\n"
                 f"tran {period / 100:.3e} {stop:.6e} 0 {period / 100:.3e}\n"
                 f"wrdata point{i}.txt {probe_vectors()}\n"
                 "destroy all\nreset\n")
    text = (f"open loop band {band}\n{header}\n{cells}\n{body}\n"
            ".options method=trap reltol=1e-3\n.control\n"
            "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
            f"{runs}.endc\n.end\n")
    spicekit.run(text, folder, f"open{band}")

    table = []
    for i, v in enumerate(points):
        w = spicekit.read_wrdata(Path(folder) / f"point{i}.txt", PROBES)
        try:
            _, delay = forward_delays(w, vdd, period)
        except (BenchError, ValueError):
            delay = []
        # a line too slow for the period swallows pulses, so its count pairing breaks
        if len(delay) >= 3 and abs(delay[2] - delay[1]) < 0.02 * delay[1]:
            table.append(delay[2])
        else:
            table.append(np.nan)
    return np.asarray(table)


def band_table(header, cells, vdd, period, folder):
    points = np.round(np.arange(0.30, vdd - 0.30 + 1e-6, 0.10), 3)
    curves = {}
    for band in range(4):
        delays = open_loop(header, cells, vdd, period, band, Path(folder) / f"open{band}", points)
        good = np.isfinite(delays)
        if np.sum(good) >= 2:
            curves[band] = (points[good], delays[good])
    if not curves:
        raise BenchError("no band passed clean edges at any vctrl point")
    return curves


# ------------------------------------------------------------------------------
# Closed-loop run and its figures
# ------------------------------------------------------------------------------
def closed_loop(header, cells, vdd, period, band, vpreset, cycles, folder,
                disarm_cycle=None):
    arm_at = period * (EMPTY_CYCLES + 0.6)
    if disarm_cycle is None:
        body = stimulus(period, vdd, band, arm_at)
    else:
        disarm_at = period * (disarm_cycle + 0.6)
        body = stimulus(period, vdd, band, arm_at, disarm_at,
                        disarm_at + period * EMPTY_CYCLES)
    ic = f".ic v(xcore.vctrl)={vpreset:.4f}\n"
    stop = period * cycles
    text = deck("closed loop", header, cells, body, stop, period / STEPS_PER_CYCLE, ic=ic)
    spicekit.run(text, folder, "loop")
    return waves(folder), arm_at


def loop_figures(w, vdd, period, arm_at):
    """Lock, static phase error, jitter and power from one closed-loop run."""
    mid = vdd / 2
    t = w["time"]
    ref_in = measure.crossings(t, w["ref_in"], mid, "rise")
    far = measure.crossings(t, w["far"], mid, "rise")
    linein = measure.crossings(t, w["linein"], mid, "rise")
    if len(far) < WINDOW_CYCLES + 2:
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
    half = WINDOW_CYCLES // 2
    settled = abs(np.mean(window[:half]) - np.mean(window[half:])) < SETTLE_S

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


def first_correction(w, vdd, period, arm_at):
    """Sign of the first vctrl step after arming: +1 shortens the line."""
    t = w["time"]
    v0 = np.interp(arm_at, t, w["vctrl"])
    v1 = np.interp(arm_at + 6 * period, t, w["vctrl"])
    return int(np.sign(v1 - v0))


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop deskew bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--fref-mhz", type=float,
                        default=float(os.environ.get("SIGNOFF_FREF_MHZ", 500)))
    parser.add_argument("--cycles", type=int, default=300)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--stand-in", default="", help="cells replaced by stand-ins")
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--vpreset", type=float, default=None)
    args = parser.parse_args(argv)

    stand_ins = tuple(s for s in args.stand_in.split(",") if s)
    header, cells, vdd = corner_setup(args.corner, stand_ins)
    period = 1e-6 / args.fref_mhz
    folder = Path(args.folder)

    if args.band is None or args.vpreset is None:
        curves = band_table(header, cells, vdd, period, folder)
        for band, (points, delays) in curves.items():
            print(f"band {band}: " + " ".join(f"{v:.2f}:{d * 1e9:.3f}" for v, d in zip(points, delays)))
        band, vpreset = measure.choose_band(curves, period, LATE_S)
    else:
        band, vpreset = args.band, args.vpreset
    print(f"band = {band}")
    print(f"vpreset = {vpreset:.4f}")

    w, arm_at = closed_loop(header, cells, vdd, period, band, vpreset, args.cycles,
                            folder / "closed")
    figures, error = loop_figures(w, vdd, period, arm_at)
    figures["first_correction"] = first_correction(w, vdd, period, arm_at)
    np.savetxt(folder / "error.txt", error)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SimulationError, BenchError, ValueError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
