# ==============================================================================
# chk.py                 Lock checker windows, flags and power
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from benches import spicekit

EDGE = 80e-12
LOCK_CYCLES = 4
STEP_CYCLES = 1
OFF_CYCLES = 4
FINE_PS = 5
COARSE_PS = 25
FLAG_PS = 300
NAMES = ["ref", "fb", "lead_ok", "lag_ok", "pass"]


# ------------------------------------------------------------------------------
# Phase schedule
# ------------------------------------------------------------------------------

def error_grid(period):
    """Phase errors in ps, fine below the flag threshold and coarse above it."""
    half = period * 1e12 / 2
    fine = [0, 25] + list(range(50, FLAG_PS, FINE_PS))
    coarse = list(range(FLAG_PS, int(half) + 1, COARSE_PS))
    if half - coarse[-1] > 1:
        coarse.append(half)
    return [float(e) for e in fine], [float(e) for e in coarse]


def schedule(period):
    """Errors in the order they are applied, leads first and going earlier.

    fb may only move earlier in small steps, since a large early jump would
    squeeze its low phase to nothing, so the leads are walked down from zero
    and the lags walked up after one late jump back to zero.
    """
    fine, coarse = error_grid(period)
    magnitudes = fine + coarse
    return [-e for e in magnitudes if e > 0] + magnitudes


def source_edges(period, errors, start):
    """Edge times of the inverted source driving the fb stand-in."""
    cycles = [0.0] * LOCK_CYCLES
    for e in errors:
        cycles += [e * 1e-12] * STEP_CYCLES
    rises = [start + n * period + shift for n, shift in enumerate(cycles)]
    return rises, len(cycles)


def femto(t):
    # Equal edges of ref and fb must give bit-equal breakpoints, or ngspice
    # can stall on two breakpoints 1e-23 s apart.
    return f"{round(t * 1e15)}f"


def pwl(vdd, rises, period):
    """Inverted source waveform whose stand-in output rises at each time."""
    points = [(0.0, vdd)]
    for t in rises:
        fall = t + period / 2
        points += [(t - EDGE / 2, vdd), (t + EDGE / 2, 0.0),
                   (fall - EDGE / 2, 0.0), (fall + EDGE / 2, vdd)]
    return " ".join(f"{femto(t)} {v:.4g}" for t, v in points)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, freq_mhz, errors, header=None):
    period = 1e-6 / freq_mhz
    vdd = spicekit.CORNERS[corner]["vdd"]
    start = period
    rises, cycles = source_edges(period, errors, start)
    off = start + (cycles + 2) * period
    ref_rises = [start + n * period for n in range(cycles + 2 + OFF_CYCLES)]
    stop = off + OFF_CYCLES * period
    lock = [start + n * period for n in range(1, LOCK_CYCLES)]

    text = f"""* dll_chk bench, {corner}, {freq_mhz} MHz
{header or spicekit.header(corner)}{spicekit.cells("dll_chk")}
.options method=trap

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
vsup   vdd    0   {{vdd}}
vchk   vchk   0   {{vdd}}
ven    en     0   pwl(0 0 {start / 4:.4e} 0 {start / 4 + EDGE:.4e} {{vdd}} {off:.4e} {{vdd}} {off + EDGE:.4e} 0)

* ------------------------------------------------------------------------------
* Receiver stand-ins through 50 ohm
* ------------------------------------------------------------------------------
vref   sref   0   pwl({pwl(vdd, ref_rises, period)})
rref   sref   gref 50
xrefp  dref   gref vdd vdd sg13_lv_pmos w=2u l=0.13u
xrefn  dref   gref 0   0   sg13_lv_nmos w=1u l=0.13u
vmref  dref   ref  0

vfb    sfb    0   pwl({pwl(vdd, rises, period)})
rfb    sfb    gfb  50
xfbp   dfb    gfb  vdd vdd sg13_lv_pmos w=2u l=0.13u
xfbn   dfb    gfb  0   0   sg13_lv_nmos w=1u l=0.13u
vmfb   dfb    fb   0

* ------------------------------------------------------------------------------
* Checker and synchroniser stand-ins
* ------------------------------------------------------------------------------
xchk   ref fb en pass lead_ok lag_ok vchk 0 dll_chk
xpsp   spass  pass    vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpsn   spass  pass    0   0   sg13_lv_nmos w=0.3u l=0.13u
xldp   slead  lead_ok vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xldn   slead  lead_ok 0   0   sg13_lv_nmos w=0.3u l=0.13u
xlgp   slag   lag_ok  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlgn   slag   lag_ok  0   0   sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.meas tran i_lock  avg i(vchk) from={lock[0]:.6e} to={lock[-1]:.6e}
.meas tran q_ref   integ i(vmref) from={lock[0] - period / 4:.6e} to={lock[0] + period / 4:.6e}
.meas tran q_fb    integ i(vmfb)  from={lock[0] - period / 4:.6e} to={lock[0] + period / 4:.6e}
.meas tran i_off   avg i(vchk) from={stop - period:.6e} to={stop:.6e}
.meas tran off_max max par('max(max(v(pass), v(lead_ok)), v(lag_ok))') from={stop - period:.6e} to={stop:.6e}

.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {period / 200:.4e}
wrdata chk.dat {" ".join(f"v({n})" for n in NAMES)}
.endc
.end
"""
    return text, dict(period=period, vdd=vdd, start=start, stop=stop)


# ------------------------------------------------------------------------------
# Reading the flags
# ------------------------------------------------------------------------------

def flags(wave, vdd, period, start, errors):
    """Flag levels for every applied error, one row per cycle of its step.

    lead_ok and lag_ok are read 0.9 T after their reference edge. pass is
    registered on the next edge and read 0.9 T after that one.
    """
    last = start + (LOCK_CYCLES + len(errors) * STEP_CYCLES + 1) * period
    if len(wave["time"]) < 2 or wave["time"][-1] < last:
        raise spicekit.SimulationError("waveform ends before the last phase step")
    rows = []
    for k, e in enumerate(errors):
        for c in range(STEP_CYCLES):
            edge = start + (LOCK_CYCLES + k * STEP_CYCLES + c) * period
            row = dict(error_ps=e)
            for name, at in (("lead_ok", 0.9), ("lag_ok", 0.9), ("pass", 1.9)):
                row[name] = bool(np.interp(edge + at * period, wave["time"], wave[name]) > vdd / 2)
            rows.append(row)
    return rows


def window(rows, sign):
    """Largest error of one sign that passes with every smaller one passing."""
    by_error = {}
    for row in rows:
        e = row["error_ps"] * sign
        if e >= 0:
            by_error.setdefault(e, []).append(row["pass"])
    if not by_error:
        raise ValueError("no phase errors of that sign")
    best = 0.0
    for e in sorted(by_error):
        if not all(by_error[e]):
            break
        best = e
    return best


def missed(rows, period):
    """Errors from the flag threshold to half a period that pass on any cycle."""
    half = period * 1e12 / 2
    bad = set()
    for row in rows:
        e = abs(row["error_ps"])
        if FLAG_PS <= e <= half + 1 and row["pass"]:
            bad.add(row["error_ps"])
    return len(bad)


def consistent(rows):
    """pass equal to lead_ok and lag_ok on every cycle."""
    return all(row["pass"] == (row["lead_ok"] and row["lag_ok"]) for row in rows)


# ------------------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------------------

def sample(corner="tt", freq_mhz=500, header=None, folder=None):
    """Run one transient and return the checker figures."""
    period = 1e-6 / freq_mhz
    errors = schedule(period)
    text, info = deck(corner, freq_mhz, errors, header)
    folder = Path(folder or f"/tmp/run_chk/{corner}_{freq_mhz:g}")
    log = spicekit.run(text, folder, "chk")
    found = spicekit.measures(log)
    for name in ("i_lock", "q_ref", "q_fb", "i_off", "off_max"):
        if name not in found:
            raise spicekit.SimulationError(f"measure {name} missing")
    wave = spicekit.read_wrdata(folder / "chk.dat", NAMES)

    rows = flags(wave, info["vdd"], period, info["start"], errors)
    vdd = info["vdd"]
    return dict(
        lead_window_ps=window(rows, -1),
        lag_window_ps=window(rows, +1),
        missed_flags=missed(rows, period),
        power_mw=-found["i_lock"] * vdd * 1e3,
        cin_ref_ff=abs(found["q_ref"]) / vdd * 1e15,
        cin_fb_ff=abs(found["q_fb"]) / vdd * 1e15,
        off_ua=abs(found["i_off"]) * 1e6,
        off_max_v=found["off_max"],
        pass_consistent=int(consistent(rows)),
    )


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="dll_chk bench")
    parser.add_argument("--corner", default="tt", choices=sorted(spicekit.CORNERS))
    parser.add_argument("--freq", type=float, nargs="+", default=[500.0],
                        help="reference frequencies in MHz")
    parser.add_argument("--range", action="store_true",
                        help="run 400, 500 and 600 MHz")
    args = parser.parse_args(argv)

    status = 0
    for freq in ([400.0, 500.0, 600.0] if args.range else args.freq):
        try:
            figures = sample(args.corner, freq)
        except spicekit.SimulationError as err:
            print(f"{args.corner} {freq:g} MHz failed: {err}", file=sys.stderr)
            status = 1
            continue
        print(f"corner = {args.corner}  freq_mhz = {freq:g}")
        for name, value in figures.items():
            print(f"{name:16s} = {value:.4g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
