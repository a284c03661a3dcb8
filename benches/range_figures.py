# ==============================================================================
# range_figures.py       Range, overlap and band margins from a delay table
# ==============================================================================

import numpy as np

WINDOW_V = 0.35
POINTS   = 7
FAST_MHZ = 600.0
SLOW_MHZ = 400.0


class RangeError(RuntimeError):
    pass


def vctrl_points(vdd):
    """Seven equal steps across the vctrl window; the middle one is v_mid."""
    return np.linspace(WINDOW_V, vdd - WINDOW_V, POINTS)


def check_table(delays):
    """A 4 x 7 table of positive delays, each band falling with vctrl."""
    delays = np.asarray(delays, float)
    if delays.shape != (4, POINTS):
        raise RangeError(f"expected a 4 x {POINTS} delay table, got {delays.shape}")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise RangeError("a delay is missing or not positive")
    if np.any(np.diff(delays, axis=1) >= 0):
        raise RangeError("a band's delay does not fall with vctrl")
    return delays


def lock_vctrl(v, delay, period):
    """vctrl giving one period, 1/D taken linear in vctrl and extrapolated past the window."""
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
    delays = check_table(delays)
    v = vctrl_points(vdd)
    low, mid, high = 0, POINTS // 2, POINTS - 1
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
    out["reach_ratio"] = max(delays[band + 1, high] / delays[band, mid] for band in range(3))
    return out
