# ==============================================================================
# checker.py             Checker windows and flags through both receivers
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import chk, loop, spicekit

FREQS_MHZ   = (400.0, 500.0, 600.0)
LOCK_CYCLES = chk.LOCK_CYCLES   # zero error before the steps of each frequency
FINE_PS     = 10            # step below the flag threshold
COARSE_PS   = 100           # step from the flag threshold to half a period
FLAG_PS     = 300
WINDOW_LOW  = 60            # the window rows' limits, for picking the worst frequency
WINDOW_HIGH = 300
STEPS       = 50            # time steps a cycle at the fastest reference
PROBES      = ["ref", "fb", "lead_ok", "lag_ok", "pass"]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def schedule(period):
    """Errors in ps: leads walked down from zero, then lags walked up from zero.

    The steps are 10 ps up to 150 ps, where the lead windows lie, and 20 ps
    from there to the flag threshold. Errors below 30 ps are not applied, so
    a window under 30 ps reads as zero.
    """
    half = period * 1e12 / 2
    fine = list(range(30, 151, FINE_PS)) + list(range(170, FLAG_PS, 2 * FINE_PS))
    coarse = list(range(FLAG_PS, int(half) + 1, COARSE_PS))
    if half - coarse[-1] > 1:
        coarse.append(half)
    magnitudes = [float(e) for e in fine + coarse]
    return [-e for e in magnitudes] + [0.0] + magnitudes


def segments(start=2e-9):
    """Reference and feedback rises of every frequency, one after another.

    After its last lag the feedback walks back to zero in coarse steps, since
    a large early jump would squeeze its low phase to nothing.
    """
    ref, fb, plan = [], [], []
    t = start
    for mhz in FREQS_MHZ:
        period = 1e-6 / mhz
        errors = schedule(period)
        back = list(np.arange(errors[-1] - COARSE_PS, 0, -COARSE_PS)) + [0.0, 0.0]
        shifts = [0.0] * LOCK_CYCLES + [e * 1e-12 for e in errors + back]
        for n, shift in enumerate(shifts):
            ref.append(t + n * period)
            fb.append(t + n * period + shift)
        plan.append(dict(mhz=mhz, period=period, start=t, errors=errors))
        t += len(shifts) * period
    return ref, fb, plan, t + 1e-6 / FREQS_MHZ[-1]


def source(vdd, rises, periods):
    """Non-inverted PWL whose output rises at each time, high for half its period."""
    points = [(0.0, 0.0)]
    for t, period in zip(rises, periods):
        fall = t + period / 2
        points += [(t - chk.EDGE / 2, 0.0), (t + chk.EDGE / 2, vdd),
                   (fall - chk.EDGE / 2, vdd), (fall + chk.EDGE / 2, 0.0)]
    return " ".join(f"{chk.femto(t)} {v:.4g}" for t, v in points)


def periods_of(rises, plan):
    out = []
    for t in rises:
        period = plan[0]["period"]
        for seg in plan:
            if t >= seg["start"] - 1e-12:
                period = seg["period"]
        out.append(period)
    return out


def deck(header, cells, vdd):
    ref, fb, plan, stop = segments()
    step = 1e-6 / FREQS_MHZ[-1] / STEPS
    text = f"""checker windows through both receivers
{header}
.param vdd = {vdd}
{cells}
vsup   vdd    0 {vdd}
vref   sref   0 pwl({source(vdd, ref, periods_of(ref, plan))})
rref   sref   ref_in 50
cpr    ref_in 0 50f
vfb    sfb    0 pwl({source(vdd, fb, periods_of(fb, plan))})
rfb    sfb    fb_in 50
cpf    fb_in  0 50f
xrxr   ref_in ref rbuf vdd vdd 0  dll_rx
xrxf   fb_in  fb  fbuf vdd vdd 0  dll_rx
crb    rbuf   0 15f
cfb    fbuf   0 15f
xchk   ref fb vdd pass lead_ok lag_ok vdd 0  dll_chk
xsp    pass    spass vdd 0  chk_load
xsl    lead_ok slead vdd 0  chk_load
xsg    lag_ok  slag  vdd 0  chk_load

.subckt chk_load in out vdd vss
xp     out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn     out in vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends chk_load

.options method=trap reltol=1e-3 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata chk.dat {" ".join(f"v({n})" for n in PROBES)}
.endc
.end
"""
    return text, plan


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst_window(windows):
    """The window closest to either limit of the window rows."""
    if not windows:
        raise ValueError("no windows")
    return min(windows, key=lambda w: min(w - WINDOW_LOW, WINDOW_HIGH - w))


def figures(wave, vdd, plan):
    by_freq = []
    for seg in plan:
        rows = chk.flags(wave, vdd, seg["period"], seg["start"], seg["errors"])
        by_freq.append(dict(mhz=seg["mhz"], lead=chk.window(rows, -1), lag=chk.window(rows, +1),
                            missed=chk.missed(rows, seg["period"])))
    out = {
        "lead_window_ps": worst_window([f["lead"] for f in by_freq]),
        "lag_window_ps": worst_window([f["lag"] for f in by_freq]),
        "missed_flags": sum(f["missed"] for f in by_freq),
    }
    for f in by_freq:
        out[f"lead_{f['mhz']:.0f}_ps"] = f["lead"]
        out[f"lag_{f['mhz']:.0f}_ps"] = f["lag"]
    return out


def run(corner, folder):
    header, cells, vdd = loop.corner_setup(corner)
    text, plan = deck(header, cells, vdd)
    spicekit.run(text, folder, "checker")
    wave = spicekit.read_wrdata(Path(folder) / "chk.dat", PROBES)
    return figures(wave, vdd, plan)


def main(argv=None):
    parser = argparse.ArgumentParser(description="checker windows at one corner and sample")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/checker"))
    args = parser.parse_args(argv)
    for name, value in run(args.corner, args.folder).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SimulationError, ValueError) as err:
        print(f"checker bench failed: {err}", file=sys.stderr)
        sys.exit(1)
