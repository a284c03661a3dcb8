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
LAST_CYCLES  = 3                    # cycles at the last error, after which the run ends
READ_BEFORE  = 0.25                 # vctrl read this many periods before each edge
STEPS        = 100                  # time steps a cycle
PROBES       = ["vctrl", "ref"]


def held_cycles():
    """Number of cycles that each error is held for."""
    return [STEP_CYCLES] * (len(ERRORS_PS) - 1) + [LAST_CYCLES]


def schedule():
    """Feedback shift of every reference cycle, in seconds."""
    shifts = [0.0] * START_CYCLES
    for e, count in zip(ERRORS_PS, held_cycles()):
        shifts += [e * 1e-12] * count
    return shifts


def judged_cycles():
    """Indices of the judged cycles of each error, all but the first it is held for."""
    out, first = [], START_CYCLES
    for count in held_cycles():
        out.append(list(range(first + 1, first + count)))
        first += count
    return out


def stimulus(vdd):
    """stimulus.spice for pdcp.sp, with the period and the run's end."""
    period = 1e-6 / FREF_MHZ
    shifts = schedule()
    start = 2e-9
    ref = [start + n * period for n in range(len(shifts))]
    fb = [r + s for r, s in zip(ref, shifts)]
    periods = [period] * len(ref)
    text = ("* written by benches/pdcp.py: zero error, then -30, 0 and +30 ps\n"
            f"vref sref 0 pwl({checker.source(vdd, ref, periods)})\n"
            f"vfb  sfb  0 pwl({checker.source(vdd, fb, periods)})\n")
    # the run ends once vctrl is read after the last judged cycle
    return text, dict(period=period, start=start,
                      stop=ref[-1] + (1.05 - READ_BEFORE) * period)


def deck(header, cells, vdd, info):
    """pdcp.sp with the corner, the cells, the period and the run's end."""
    return spicekit.plain_deck("pdcp", header, cells, vdd, period=f"{info['period']:.6e}",
                               t_stop=f"{info['stop']:.6e}")


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def steps_per_cycle(t, vctrl, ref_edges):
    """vctrl change over each reference cycle, read a quarter period before each edge.

    The change of the last cycle is read where the next edge would come, so
    the run can end there.
    """
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size < 2:
        raise ValueError("fewer than two reference edges")
    period = float(np.median(np.diff(ref_edges)))
    at = np.append(ref_edges, ref_edges[-1] + period) - READ_BEFORE * period
    if at[0] < t[0] or at[-1] > t[-1]:
        raise ValueError("the record does not cover every reading of vctrl")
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
    if len(ref) != len(schedule()):
        raise ValueError(f"{len(ref)} reference rises against {len(schedule())} scheduled")
    per_cycle = steps_per_cycle(t, w["vctrl"], ref)
    changes = [per_cycle[index] for index in judged_cycles()]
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
