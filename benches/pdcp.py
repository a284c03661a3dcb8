# ==============================================================================
# pdcp.py                Detector and pump offset through both receivers
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import checker, loop, measure, spicekit

FREF_MHZ     = 500.0
ERRORS_PS    = (-30.0, 0.0, 30.0)   # feedback late is positive
START_CYCLES = 8                    # zero error while the detector, bias and replica settle
STEP_CYCLES  = 5                    # cycles at each error, the first one not judged
STEPS        = 100                  # time steps a cycle
PROBES       = ["vctrl", "ref"]


def schedule():
    """Feedback shift of every reference cycle, in seconds."""
    shifts = [0.0] * START_CYCLES
    for e in ERRORS_PS:
        shifts += [e * 1e-12] * STEP_CYCLES
    return shifts


def stimulus(vdd):
    """stimulus.spice for pdcp.sp, with the period and the run's end."""
    period = 1e-6 / FREF_MHZ
    shifts = schedule()
    start = 2e-9
    ref = [start + n * period for n in range(len(shifts) + 1)]
    fb = [start + n * period + s for n, s in enumerate(shifts)] + [ref[-1]]
    periods = [period] * len(ref)
    text = ("* written by benches/pdcp.py: zero error, then -30, 0 and +30 ps\n"
            f"vref sref 0 pwl({checker.source(vdd, ref, periods)})\n"
            f"vfb  sfb  0 pwl({checker.source(vdd, fb, periods)})\n")
    return text, dict(period=period, start=start, stop=ref[-1] + period)


def deck(header, cells, vdd, info):
    """pdcp.sp with the corner, the cells, the period and the run's end."""
    return spicekit.plain_deck("pdcp", header, cells, vdd, period=f"{info['period']:.6e}",
                               t_stop=f"{info['stop']:.6e}")


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def steps_per_cycle(t, vctrl, ref_edges):
    """vctrl change over each reference cycle, read a quarter period before each edge."""
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size < 2:
        raise ValueError("fewer than two reference edges")
    period = float(np.median(np.diff(ref_edges)))
    at = ref_edges - period / 4
    if at[0] < t[0] or ref_edges[-1] > t[-1]:
        raise ValueError("the record does not cover every reference edge")
    return np.diff(np.interp(at, t, vctrl))


def offset_ps(errors_ps, changes):
    """Phase error at which the pump's net charge per cycle is zero.

    changes holds the vctrl change of each judged cycle at each error. A
    straight line through the mean change at each error gives the crossing.
    """
    errors = np.asarray(errors_ps, float)
    means = np.array([np.mean(c) for c in changes], float)
    if errors.size < 2 or errors.size != means.size or not np.all(np.isfinite(means)):
        raise ValueError("need a finite mean change at two or more errors")
    slope, intercept = np.polyfit(errors, means, 1)
    # a late feedback gives up pulses, which raise vctrl
    if not slope > 0:
        raise ValueError("vctrl does not rise with the feedback's lateness")
    return float(-intercept / slope)


def figures(w, vdd, info):
    t = w["time"]
    ref = measure.crossings(t, w["ref"], vdd / 2, "rise")
    per_cycle = steps_per_cycle(t, w["vctrl"], ref)
    changes = []
    for k in range(len(ERRORS_PS)):
        first = START_CYCLES + k * STEP_CYCLES + 1
        changes.append(per_cycle[first:first + STEP_CYCLES - 1])
    out = {"offset_ps": offset_ps(ERRORS_PS, changes)}
    slope = (np.mean(changes[-1]) - np.mean(changes[0])) / (ERRORS_PS[-1] - ERRORS_PS[0])
    out["gain_uv_per_ps"] = slope * 1e6
    return out


def run(corner, folder):
    header, cells, vdd = loop.corner_setup(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, info = stimulus(vdd)
    (folder / "stimulus.spice").write_text(text)
    spicekit.run(deck(header, cells, vdd, info), folder, "pdcp")
    w = spicekit.read_wrdata(Path(folder) / "pdcp.dat", PROBES)
    return figures(w, vdd, info)


def main(argv=None):
    parser = argparse.ArgumentParser(description="detector and pump offset at one corner and sample")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/pdcp"))
    args = parser.parse_args(argv)
    for name, value in run(args.corner, args.folder).items():
        print(f"{name} = {value:.6g}")
    spicekit.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SimulationError, ValueError) as err:
        print(f"pdcp bench failed: {err}", file=sys.stderr)
        sys.exit(1)
