# ==============================================================================
# checker.py             Checker windows and flags through both receivers
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path


from benches import chk, loop, spicekit

FREQS_MHZ   = (400.0, 500.0, 600.0)
LOCK_CYCLES = chk.LOCK_CYCLES   # zero error before the walk of each frequency
FINE_START  = 50            # smallest error applied; a smaller window reads as zero
FINE_PS     = 10            # step up to 150 ps, where the lead windows lie
MID_PS      = 20            # step from 150 ps to the flag threshold
COARSE_PS   = 200           # step from the flag threshold to half a period
FLAG_PS     = 300
WINDOW_LOW  = 60            # the window rows' limits, for picking the worst frequency
WINDOW_HIGH = 300
PROBES      = ["ref", "fb", "lead_ok", "lag_ok", "pass"]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def schedule(period):
    """Error in ps at each reference edge of one frequency, after its lock cycles.

    The feedback walks later through a whole period: lags from FINE_START up
    to half a period, then, one period behind, leads from half a period down
    to FINE_START. Every step moves the feedback later by at most COARSE_PS,
    so its low phase is never squeezed.
    """
    half = round(period * 1e12 / 2, 3)
    fine = list(range(FINE_START, 151, FINE_PS)) + list(range(150 + MID_PS, FLAG_PS, MID_PS))
    coarse = list(range(FLAG_PS, int(half), COARSE_PS))
    if half - coarse[-1] < COARSE_PS / 4:
        coarse.pop()
    magnitudes = [float(e) for e in fine + coarse] + [half]
    return magnitudes + [-e for e in reversed(magnitudes)]


def segments(start=2e-9):
    """Reference and feedback rises of every frequency, one after another.

    A lead of e at reference edge n puts the feedback at edge n less e. At
    half a period the lag of one edge and the lead of the next are the same
    feedback edge, which is kept once.
    """
    ref, fb, plan = [], [], []
    t = start
    for mhz in FREQS_MHZ:
        period = 1e-6 / mhz
        errors = schedule(period)
        shifts = [0.0] * LOCK_CYCLES + [e * 1e-12 for e in errors]
        for n, shift in enumerate(shifts):
            ref.append(t + n * period)
            edge = t + n * period + shift
            if not fb or edge - fb[-1] > period / 4:
                fb.append(edge)
        plan.append(dict(mhz=mhz, period=period, start=t, errors=errors))
        t += len(shifts) * period
    # the last frequency ends at zero error, and one more cycle reads its last flags
    for _ in range(2):
        ref.append(t)
        fb.append(t)
        t += period
    return ref, fb, plan, t + period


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


def stimulus(vdd):
    """stimulus.spice for checker.sp, with the schedule and the run's end."""
    ref, fb, plan, stop = segments()
    text = ("* written by benches/checker.py: the phase walk at 400, 500 and 600 MHz\n"
            f"vref sref 0 pwl({source(vdd, ref, periods_of(ref, plan))})\n"
            f"vfb  sfb  0 pwl({source(vdd, fb, periods_of(fb, plan))})\n")
    return text, plan, stop


def deck(header, cells, vdd, stop):
    """checker.sp with the corner, the cells and the run's end."""
    return spicekit.plain_deck("checker", header, cells, vdd, t_stop=f"{stop:.6e}")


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
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, plan, stop = stimulus(vdd)
    (folder / "stimulus.spice").write_text(text)
    spicekit.run(deck(header, cells, vdd, stop), folder, "checker")
    wave = spicekit.read_wrdata(Path(folder) / "chk.dat", PROBES)
    return figures(wave, vdd, plan)


def main(argv=None):
    parser = argparse.ArgumentParser(description="checker windows at one corner and sample")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/checker"))
    args = parser.parse_args(argv)
    for name, value in run(args.corner, args.folder).items():
        print(f"{name} = {value:.6g}")
    spicekit.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SimulationError, ValueError) as err:
        print(f"checker bench failed: {err}", file=sys.stderr)
        sys.exit(1)
