# ==============================================================================
# range_post.py          Range, overlap and band margins from the range deck
# ==============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

WINDOW_V = 0.35
POINTS   = 7
FAST_MHZ = 600.0
SLOW_MHZ = 400.0


class RangeError(RuntimeError):
    pass


def vctrl_points(vdd):
    """vctrl of points 0 to 6 of range.sp."""
    return np.array([0.30, WINDOW_V, WINDOW_V + 0.1, vdd / 2, vdd - WINDOW_V - 0.1,
                     vdd - WINDOW_V, vdd - 0.30])


def read_delays(text):
    """d<band><point> from a run log, as a 4 x 7 array in seconds."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"\s*d([0-3])([0-6])\s*=\s*([-+0-9.eE]+)", line)
        if m:
            found[(int(m.group(1)), int(m.group(2)))] = float(m.group(3))
    delays = np.full((4, POINTS), np.nan)
    for (band, point), value in found.items():
        delays[band, point] = value
    if np.isnan(delays).any():
        missing = [f"d{b}{p}" for b in range(4) for p in range(POINTS) if np.isnan(delays[b, p])]
        raise RangeError("missing delays: " + " ".join(missing))
    if np.any(delays <= 0):
        raise RangeError("a delay is not positive")
    if np.any(np.diff(delays, axis=1) >= 0):
        raise RangeError("a band's delay does not fall with vctrl")
    return delays


def lock_vctrl(v, delay, period):
    """vctrl giving one period, 1/D taken linear in vctrl, extrapolated past the ends."""
    inverse = 1.0 / delay
    target = 1.0 / period
    if target <= inverse[0]:
        k = 0
    elif target >= inverse[-1]:
        k = len(v) - 2
    else:
        k = int(np.searchsorted(inverse, target)) - 1
    slope = (inverse[k + 1] - inverse[k]) / (v[k + 1] - v[k])
    return float(v[k] + (target - inverse[k]) / slope)


def figures(delays, vdd):
    v = vctrl_points(vdd)
    low, high = 1, 5
    out = {
        "fmax_mhz": 1e-6 / delays[0, high],
        "fmin_mhz": 1e-6 / delays[3, low],
    }
    overlaps = []
    for band in range(3):
        slow_end = delays[band, low]
        fast_end = delays[band + 1, high]
        span = min(delays[band, low] - delays[band, high],
                   delays[band + 1, low] - delays[band + 1, high])
        overlaps.append(100 * (slow_end - fast_end) / span)
    out["overlap_pct"] = min(overlaps)
    out["margin_top_mv"] = 1e3 * (v[high] - lock_vctrl(v, delays[0], 1e-6 / FAST_MHZ))
    out["margin_bottom_mv"] = 1e3 * (lock_vctrl(v, delays[3], 1e-6 / SLOW_MHZ) - v[low])
    out["reach_ratio"] = max(delays[band + 1, high] / delays[band, 3] for band in range(3))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.exists():
        raise RangeError(f"no run log {log}")
    vdd = float(argv[1]) if len(argv) > 1 else float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(read_delays(log.read_text()), vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RangeError, KeyError, ValueError) as err:
        print(f"range figures failed: {err}", file=sys.stderr)
        sys.exit(1)
