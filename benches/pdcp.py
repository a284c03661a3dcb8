# ==============================================================================
# pdcp.py                Detector and pump offset through both receivers
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import chk, loop, measure, spicekit

FREF_MHZ     = 500.0
ERRORS_PS    = (0.0, -30.0, 30.0)   # far end late is positive, the first held from the start
START_CYCLES = 3                    # first error: the release edge, one compared, one judged
STEP_CYCLES  = 2                    # cycles at each later error, the last one judged
FALL_S       = 0.5e-9               # first falling edge of the pad clock, which arms the detector
ALIGN_PS     = 20.0                 # largest error read at the zero step
PROBES       = ["vctrl", "ref", "far"]
READ_BEFORE  = 0.25                 # vctrl read this many periods before each edge

# The feedback source leads the reference by the delay from the spine driver's
# input to the far end, less the pad's own, so that the zero step lands the far
# end on the pad. The fit takes the errors read at the far end, so this only
# places the steps. Each lead is the one run plus the zero_step_ps it read,
# nominal sample, 500 MHz, schematic.
LEAD_PS = {
    "tt": 188.0,
    "ss": 253.0,
    "ff": 145.0,
}


def schedule():
    """Feedback shift of every reference rise, in seconds."""
    shifts = [ERRORS_PS[0] * 1e-12] * START_CYCLES
    for e in ERRORS_PS[1:]:
        shifts += [e * 1e-12] * STEP_CYCLES
    return shifts


def judged_cycles():
    """Index of the judged cycle of each error, the last one it is held for."""
    return [START_CYCLES - 1 + k * STEP_CYCLES for k in range(len(ERRORS_PS))]


def rises(lead_ps):
    """Rise times of the reference and feedback sources, and the period.

    Both clocks run from the operating point, high, so the first edge is the
    falling one that arms the detector. The rise after it releases the
    detector, which compares every rise from the next one on.
    """
    period = 1e-6 / FREF_MHZ
    shifts = schedule()
    lead = lead_ps * 1e-12
    if not 0 <= lead < FALL_S - 100e-12:
        raise ValueError(f"the feedback lead of {lead_ps} ps is outside 0 to "
                         f"{(FALL_S - 100e-12) * 1e12:.0f} ps")
    release = FALL_S + period / 2
    ref = [release + n * period for n in range(len(shifts))]
    fb = [r + s - lead for r, s in zip(ref, shifts)]
    return ref, fb, period


def clock(vdd, rises, period):
    """PWL text of a clock that is high from the start and falls half a period before its first rise."""
    fall = rises[0] - period / 2
    points = [(0.0, vdd), (fall - chk.EDGE / 2, vdd), (fall + chk.EDGE / 2, 0.0)]
    for t in rises:
        fall = t + period / 2
        points += [(t - chk.EDGE / 2, 0.0), (t + chk.EDGE / 2, vdd),
                   (fall - chk.EDGE / 2, vdd), (fall + chk.EDGE / 2, 0.0)]
    return " ".join(f"{chk.femto(t)} {v:.4g}" for t, v in points)


def stimulus(vdd, lead_ps):
    """stimulus.spice for pdcp.sp, with the period and the run's end."""
    ref, fb, period = rises(lead_ps)
    text = (f"* written by benches/pdcp.py: feedback {lead_ps:.1f} ps ahead, "
            "then far end at 0, -30 and +30 ps\n"
            f"vref sref 0 pwl({clock(vdd, ref, period)})\n"
            f"vfb  sfb  0 pwl({clock(vdd, fb, period)})\n")
    # the run ends once vctrl is read after the last judged cycle
    return text, dict(period=period, start=ref[0], arm=FALL_S / 2,
                      stop=ref[-1] + (1.05 - READ_BEFORE) * period)


def deck(header, cells, vdd, info):
    """pdcp.sp with the corner, the cells, the arming, the period and the run's end."""
    return spicekit.plain_deck("pdcp", header, cells, vdd, period=f"{info['period']:.6e}",
                               t_arm=f"{info['arm']:.6e}", t_stop=f"{info['stop']:.6e}")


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


def cycle_errors(ref_edges, far_edges, period):
    """Far-end rise less the pad rise of the same cycle, one for every pad edge."""
    ref_edges = np.asarray(ref_edges, float)
    far_edges = np.asarray(far_edges, float)
    if ref_edges.size == 0 or ref_edges.size != far_edges.size:
        raise ValueError(f"{ref_edges.size} pad edges against {far_edges.size} far-end edges")
    errors = far_edges - ref_edges
    if not np.all(np.abs(errors) < period / 4):
        worst = errors[np.argmax(np.abs(errors))]
        raise ValueError(f"a far-end edge lies {worst * 1e12:.1f} ps from its pad edge")
    return errors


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
    far = measure.crossings(t, w["far"], vdd / 2, "rise")
    errors = cycle_errors(ref, far, info["period"]) * 1e12
    per_cycle = steps_per_cycle(t, w["vctrl"], ref)

    # judged cycle of each error
    changes, read = [], []
    for index in judged_cycles():
        changes.append(per_cycle[index:index + 1])
        read.append(float(errors[index]))

    zero = read[ERRORS_PS.index(0.0)]
    if abs(zero) > ALIGN_PS:
        raise ValueError(f"the zero step put the far end {zero:.1f} ps from the pad; "
                         "the feedback lead no longer matches the driver and spine")
    out = {"offset_ps": offset_ps(read, changes)}
    low, high = int(np.argmin(ERRORS_PS)), int(np.argmax(ERRORS_PS))
    slope = (np.mean(changes[high]) - np.mean(changes[low])) / (read[high] - read[low])
    out["gain_uv_per_ps"] = slope * 1e6
    out["zero_step_ps"] = zero
    return out


def run(corner, folder, lead_ps=None):
    if corner not in LEAD_PS:
        raise ValueError(f"no feedback lead for corner {corner!r}")
    header, cells, vdd = loop.corner_setup(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, info = stimulus(vdd, LEAD_PS[corner] if lead_ps is None else lead_ps)
    (folder / "stimulus.spice").write_text(text)
    spicekit.run(deck(header, cells, vdd, info), folder, "pdcp")
    w = spicekit.read_wrdata(Path(folder) / "pdcp.dat", PROBES)
    return figures(w, vdd, info)


def main(argv=None):
    parser = argparse.ArgumentParser(description="detector and pump offset at one corner and sample")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/pdcp"))
    parser.add_argument("--lead-ps", type=float, help="feedback lead in place of the corner's")
    args = parser.parse_args(argv)
    for name, value in run(args.corner, args.folder, args.lead_ps).items():
        print(f"{name} = {value:.6g}")
    spicekit.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SimulationError, ValueError) as err:
        print(f"pdcp bench failed: {err}", file=sys.stderr)
        sys.exit(1)
