# ==============================================================================
# standby_analog.py      Standby current of the analog cells alone
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import loop, measure, spicekit
from model import dll_model

CURRENTS  = ["ivdd", "ivddd"]
PINS      = ["ref_in", "clk_div", "rref", "vctrl", "arm", "band0", "band1", "preset",
             "prechg", "top", "cp_en", "line_en", "rx_en", "spine_en", "chk_en"]
OFF_PINS  = ["arm", "preset", "prechg", "top", "cp_en", "line_en", "rx_en", "spine_en", "chk_en"]
DRIVEN    = ["band0", "band1"] + OFF_PINS

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
BAND_CODE       = 0         # the band that the loop bench forces at tt and 500 MHz
STEPS_PER_CYCLE = 50        # maximum time step T/50
SETTLE_CYCLES   = 10        # reference cycles after the operating point, not averaged
WINDOW_CYCLES   = 20        # averaging window
RISE_UA         = 0.05      # rise across the window's halves allowed as noise, or
RISE_SHARE      = 0.05      # this share of the figure if larger
SHARE_UA        = 0.01      # cell meters against the supply meter, or
SHARE_SHARE     = 0.01      # this share of the vdd figure if larger
RUN_LIMIT_S     = 1800      # hang guard only

# hold run: awake with the filter precharged, then dll_ctrl's standby order
AWAKE_NS        = 60        # enables, precharge and pump on, bias settled
QUIET_DIV       = 1         # clk_div cycles from the pump's drop to the enables'
HOLD_S          = 500e-6    # standby held this long after the enables drop
HOLD_STEP_S     = 1e-6      # maximum time step once the reference has stopped
HOLD_MARKS_S    = (1e-7, 1e-6, 1e-5, 1e-4, 1e-3)    # after the enables drop
HOLD_SPAN       = 0.1       # each mark averages this share of its time before it
PEAK_SPAN_S     = 10e-6     # running mean for the peak of the hold


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# dll_core with a meter on every cell
# ------------------------------------------------------------------------------
def metered_core(text):
    """dll_core with a 0 V meter vm_NAME between vdd and each cell's own supply.

    Returns the subcircuit's text and the names of the metered instances. The
    ports and every other line are kept, so the wiring is that of the file.
    Anything but instances, devices and comments inside dll_core is an error.
    """
    lines = re.sub(r"\n\+", " ", text).splitlines()
    taken = {word.lower() for line in lines for word in line.split(";")[0].split()}
    out, cells, state = [], [], "before"
    for line in lines:
        words = line.split(";")[0].split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            if state != "before" or len(words) < 2 or words[1].lower() != "dll_core":
                raise BenchError(f"unexpected subcircuit line {line[:60]!r}")
            if "vdd" not in (word.lower() for word in words[2:]):
                raise BenchError("dll_core has no vdd port")
            state = "inside"
        elif key == ".ends":
            if state != "inside":
                raise BenchError(".ends outside dll_core")
            state = "after"
        elif state == "inside" and key.startswith("x"):
            if len(words) < 3 or any("=" in word for word in words):
                raise BenchError(f"unread instance line {line[:60]!r}")
            name, nodes, cell = words[0], words[1:-1], words[-1]
            if "vdd" in (node.lower() for node in nodes):
                supply = f"vdd_{name}"
                if supply.lower() in taken:
                    raise BenchError(f"node {supply} is already in dll_core")
                nodes = [supply if node.lower() == "vdd" else node for node in nodes]
                out.append(f"vm_{name} vdd {supply} 0")
                cells.append(name)
            out.append(" ".join([name] + nodes + [cell]))
            continue
        elif state == "inside" and key and not key.startswith("*") and key[0] not in "cr":
            raise BenchError(f"unread line in dll_core {line[:60]!r}")
        out.append(line)
    if state != "after":
        raise BenchError("no complete dll_core subcircuit")
    if not cells:
        raise BenchError("no cell of dll_core is on vdd")
    return "\n".join(out) + "\n", cells


def cell_key(name):
    """Figure name of one cell's current (xrx_ref gives i_rx_ref_ua)."""
    key = f"i_{name[1:].lower()}_ua"
    if key in ("i_vdd_ua", "i_vddd_ua", "i_ua", "i_drift_ua"):
        raise BenchError(f"instance {name} would hide a supply figure")
    return key


# ------------------------------------------------------------------------------
# Stimulus and deck
# ------------------------------------------------------------------------------
def reference(vdd, period, pulses=None):
    """The reference at the source, 80 ps edges, rising a quarter period in."""
    edge = loop.EDGE_S
    count = f" {int(pulses)}" if pulses is not None else ""
    return (f"vref ref_s 0 pulse(0 {vdd} {period / 4:.6e} {edge:.3e} {edge:.3e} "
            f"{period / 2 - edge:.6e} {period:.6e}{count})\n")


def pin_levels(vddd, band):
    """Logic levels at the buffer inputs in standby, every pin low but the band."""
    if band not in range(4):
        raise ValueError(f"band {band} is not a 2-bit code")
    levels = {pin: 0.0 for pin in DRIVEN}
    levels["band0"] = vddd * (band & 1)
    levels["band1"] = vddd * (band >> 1)
    return "".join(f"vl_{pin} {pin}_l 0 {levels[pin]}\n" for pin in DRIVEN)


def pin_edges(vddd, band, sleep, quiet):
    """Logic levels of the hold run: awake and precharged, then into standby.

    The pump enable and the precharge drop at sleep, and the block enables
    at quiet, as dll_ctrl drops them. arm stays low, so the line is never
    armed without a loop to close it.
    """
    if not 0 < sleep < quiet:
        raise ValueError("the enables must drop after the pump")
    text = pin_levels(vddd, band)
    edge = 100e-12
    for pin, when in (("cp_en", sleep), ("prechg", sleep), ("line_en", quiet),
                      ("rx_en", quiet), ("spine_en", quiet), ("chk_en", quiet)):
        low = f"vl_{pin} {pin}_l 0 0.0\n"
        if text.count(low) != 1:
            raise BenchError(f"no standby level of {pin} to replace")
        ramp = f"pwl(0 {vddd} {when:.6e} {vddd} {when + edge:.6e} 0)"
        text = text.replace(low, f"vl_{pin} {pin}_l 0 {ramp}\n")
    return text


def cells_text(folder):
    """Leaf cells, from signoff when it runs the bench, and the metered dll_core."""
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        cells = spicekit.cells(*loop.CELLS)
    core, names = metered_core((spicekit.ROOT / "spice" / "dll_core.spice").read_text())
    path = Path(folder) / "dll_core_metered.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* dll_core with a meter on every cell, written by benches/standby_analog.py\n" + core)
    return cells + f".include {path.resolve()}\n.include {loop.STDCELLS}\n", names


def deck(header, cells, vdd, vddd, period, stop, max_step, names):
    """benches/standby_analog.sp with its settings and a record of every cell meter."""
    text = spicekit.plain_deck("standby_analog", header, cells, vdd, vddd=vddd,
                               period=f"{period:.6e}", steps=STEPS_PER_CYCLE,
                               t_stop=f"{stop:.6e}", t_max=f"{max_step:.6e}")
    marker = "* cell meters\n"
    if text.count(marker) != 1:
        raise BenchError("standby_analog.sp has lost its cell meter line")
    meters = " ".join(f"i(v.xcore.vm_{name})" for name in names)
    text = text.replace(marker, f"wrdata cells.txt {meters}\n")
    return spicekit.save_written(text)


def simulate(corner, folder, stimulus, period, stop, max_step):
    """One run in folder; returns the record, vddd and the metered cells."""
    folder = Path(folder)
    header, _cells, vdd = loop.corner_setup(corner)
    vddd = loop.corner_vddd(vdd)
    cells, names = cells_text(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.spice").write_text(
        "* written by benches/standby_analog.py\n" + stimulus(vdd, vddd))
    text = deck(header, cells, vdd, vddd, period, stop, max_step, names)
    spicekit.run(text, folder, "standby", timeout=RUN_LIMIT_S)
    w = spicekit.read_wrdata(folder / "wave.txt", CURRENTS + PINS)
    shares = spicekit.read_wrdata(folder / "cells.txt", names)
    if len(shares["time"]) != len(w["time"]) or np.any(shares["time"] != w["time"]):
        raise BenchError("the cell record and the supply record differ in time")
    return w, shares, vdd, vddd, names


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def window_mean_ua(t, i, t0, t1):
    """Mean of a current over [t0, t1] in uA, positive into the circuit."""
    return measure.average_power(t, i, 1.0, t0, t1) * 1e6


def supply_figures(w, t0, t1):
    """Mean current of each supply over the window, their sum, and its drift.

    The drift is the sum's mean over the window's second half less that over
    its first half.
    """
    figures = {"i_vdd_ua": window_mean_ua(w["time"], w["ivdd"], t0, t1),
               "i_vddd_ua": window_mean_ua(w["time"], w["ivddd"], t0, t1)}
    figures["i_ua"] = figures["i_vdd_ua"] + figures["i_vddd_ua"]
    total = w["ivdd"] + w["ivddd"]
    middle = (t0 + t1) / 2
    figures["i_drift_ua"] = (window_mean_ua(w["time"], total, middle, t1)
                             - window_mean_ua(w["time"], total, t0, middle))
    return figures


def rising(figures):
    """Raise if the current still rises across the window.

    A falling current leaves the figure an upper bound of the settled one. A
    rising current means a node drifts into conduction, and the window says
    nothing of where it ends.
    """
    drift, total = figures["i_drift_ua"], figures["i_ua"]
    if not (np.isfinite(drift) and np.isfinite(total)):
        raise ValueError("the window's currents are not finite")
    if drift > max(RISE_UA, RISE_SHARE * abs(total)):
        raise BenchError(f"the standby current still rises, by {drift:.3f} uA "
                         f"over half the window, to {total:.3f} uA")


def cell_figures(shares, names, t0, t1, vdd_ua):
    """Mean vdd current of every cell over the window, checked against the supply meter."""
    figures = {cell_key(name): window_mean_ua(shares["time"], shares[name], t0, t1)
               for name in names}
    missing = vdd_ua - sum(figures.values())
    if abs(missing) > max(SHARE_UA, SHARE_SHARE * abs(vdd_ua)):
        raise BenchError(f"the cell meters miss {missing:.4f} uA of the vdd meter's {vdd_ua:.4f} uA")
    return figures


def standby_faults(w, vddd, band, start):
    """Faults of the standby state from start to the end of the record, as text."""
    t = w["time"]
    if len(t) == 0 or t[-1] <= start:
        return ["the record does not reach the window"]
    late = t >= start
    faults = []
    for name in OFF_PINS:
        if np.any(w[name][late] > 0.2 * vddd):
            faults.append(f"{name} is not low")
    for bit, name in enumerate(("band0", "band1")):
        level = w[name][late]
        high = (band >> bit) & 1
        if np.any(level < 0.8 * vddd) if high else np.any(level > 0.2 * vddd):
            faults.append(f"{name} is not at band {band}")
    for name in ("clk_div", "rref"):
        if np.ptp(w[name][late]) > 0.2 * vddd:
            faults.append(f"{name} moves")
    if len(measure.crossings(t, w["ref_in"], vddd / 2, "rise")) == 0:
        faults.append("the reference does not run")
    return faults


def figures_of(w, shares, names, vddd, band, t0, t1):
    """Every figure of a record over [t0, t1], after its standby state is checked."""
    faults = standby_faults(w, vddd, band, t0)
    if faults:
        raise BenchError("not in standby: " + "; ".join(faults))
    figures = supply_figures(w, t0, t1)
    rising(figures)
    figures.update(cell_figures(shares, names, t0, t1, figures["i_vdd_ua"]))
    return figures


def leaders(figures, names, count=3):
    """The cells of largest vdd current, largest first."""
    keyed = sorted(names, key=lambda name: figures[cell_key(name)], reverse=True)
    return [(name, figures[cell_key(name)]) for name in keyed[:count]]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def window(fref_mhz):
    """Period and the averaging window, in whole reference cycles after the settling."""
    if not np.isfinite(fref_mhz) or not fref_mhz > 0:
        raise ValueError("the reference frequency must be positive")
    period = 1e-6 / fref_mhz
    t0 = SETTLE_CYCLES * period
    return period, t0, t0 + WINDOW_CYCLES * period


def run(corner, fref_mhz, folder, band=BAND_CODE, log=print):
    """The standby run: operating point in standby, then the reference at the pad.

    Every enable is low from the start, so the operating point puts each
    floating node where its leakage balances, the state that a long standby
    ends in.
    """
    period, t0, t1 = window(fref_mhz)
    w, shares, _vdd, vddd, names = simulate(
        corner, folder, lambda vdd, vddd: reference(vdd, period) + pin_levels(vddd, band),
        period, t1, period / STEPS_PER_CYCLE)
    figures = figures_of(w, shares, names, vddd, band, t0, t1)
    log(f"band {band}, window {t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns, "
        f"vctrl {w['vctrl'][-1]:.3f} V, largest: "
        + ", ".join(f"{name} {value:.3f} uA" for name, value in leaders(figures, names)))
    return figures


def peak_mean_ua(t, i, t0, t1, span):
    """Largest mean of a current over any span inside [t0, t1], in uA, and where it ends."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if not t0 + span <= t1 or t0 < t[0] or t1 > t[-1]:
        raise ValueError("the span does not fit the record")
    grid = np.linspace(t0, t1, int(np.ceil((t1 - t0) / span * 20)) + 1)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    if not np.all(np.isfinite(charge)):
        raise ValueError("the current is not finite")
    held = np.interp(grid, t, charge)
    steps = int(round(span / (grid[1] - grid[0])))
    means = (held[steps:] - held[:-steps]) / (grid[steps:] - grid[:-steps])
    k = int(np.argmax(means))
    return float(means[k]) * 1e6, float(grid[k + steps])


def hold_run(corner, fref_mhz, folder, band=BAND_CODE, hold=HOLD_S, max_step=HOLD_STEP_S,
             log=print):
    """Currents from the drop into standby through a long hold.

    The cells start awake with the filter precharged to v_mid, and drop the
    pump and then the enables as dll_ctrl does. The reference runs through the
    drop and the window of the standby run, then stops, so that the hold can
    take long steps. Returns the mean current before each of HOLD_MARKS_S.
    """
    period = 1e-6 / fref_mhz
    sleep = AWAKE_NS * 1e-9
    quiet = sleep + QUIET_DIV * dll_model.DIV * period
    pulses = int(np.ceil(round((quiet + (SETTLE_CYCLES + WINDOW_CYCLES) * period) / period, 6)))
    stop = quiet + hold
    w, shares, _vdd, vddd, names = simulate(
        corner, folder,
        lambda vdd, vddd: reference(vdd, period, pulses) + pin_edges(vddd, band, sleep, quiet),
        period, stop, max_step)
    marks = {}
    for mark in (m for m in HOLD_MARKS_S if m <= hold):
        t1 = quiet + mark
        t0 = t1 - HOLD_SPAN * mark
        values = supply_figures(w, t0, t1)
        values.update({cell_key(name): window_mean_ua(shares["time"], shares[name], t0, t1)
                       for name in names})
        marks[mark] = values
        log(f"{mark * 1e6:9.2f} us after the enables drop: {values['i_ua']:.4f} uA "
            f"(vdd {values['i_vdd_ua']:.4f}, vddd {values['i_vddd_ua']:.4f}), vctrl "
            f"{np.interp(t1, w['time'], w['vctrl']):.3f} V, largest: "
            + ", ".join(f"{name} {values[cell_key(name)]:.3f}"
                        for name, _ in leaders(values, names)))
    total = w["ivdd"] + w["ivddd"]
    peak, at = peak_mean_ua(w["time"], total, quiet + 1e-6, stop, PEAK_SPAN_S)
    there = {name: window_mean_ua(shares["time"], shares[name], at - PEAK_SPAN_S, at)
             for name in names}
    log(f"largest mean over {PEAK_SPAN_S * 1e6:.0f} us in the hold: {peak:.3f} uA, ending "
        f"{(at - quiet) * 1e6:.1f} us after the enables drop, largest cells there: "
        + ", ".join(f"{name} {there[name]:.3f}"
                    for name in sorted(names, key=there.get, reverse=True)[:3]))
    marks["peak_ua"] = peak
    return marks


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="standby current of the analog cells alone")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--fref-mhz", type=float,
                        default=float(os.environ.get("SIGNOFF_FREF_MHZ", 500)))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/standby_analog"))
    parser.add_argument("--band", type=int, default=BAND_CODE)
    parser.add_argument("--hold", action="store_true",
                        help="from awake into standby and a long hold, to show where the current settles")
    parser.add_argument("--hold-us", type=float, default=HOLD_S * 1e6)
    parser.add_argument("--hold-step-us", type=float, default=HOLD_STEP_S * 1e6)
    args = parser.parse_args(argv)

    if args.hold:
        hold_run(args.corner, args.fref_mhz, args.folder, args.band,
                 args.hold_us * 1e-6, args.hold_step_us * 1e-6)
    else:
        figures = run(args.corner, args.fref_mhz, args.folder, args.band)
        hold = hold_run(args.corner, args.fref_mhz, os.path.join(args.folder, "hold"), args.band)
        figures["i_peak_ua"] = hold["peak_ua"]
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    spicekit.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SimulationError, BenchError, ValueError) as err:
        print(f"standby_analog bench failed: {err}", file=sys.stderr)
        sys.exit(1)
