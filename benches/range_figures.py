# ==============================================================================
# range_figures.py       Range, overlap, margins and v_mid delay figures
# ==============================================================================

import numpy as np

WINDOW_V = 0.35
POINTS   = 7
FAST_MHZ = 600.0
SLOW_MHZ = 400.0
BANDS    = 4


class RangeError(RuntimeError):
    pass


def vctrl_points(vdd):
    """Seven equal steps across the vctrl window; the middle one is v_mid."""
    return np.linspace(WINDOW_V, vdd - WINDOW_V, POINTS)


def check_table(delays):
    """A 4 x 7 table of delays falling with vctrl in each band.

    A point may be missing (NaN) where the line swallowed or could not pair
    edges, which happens only far above one period at the slow end. The top
    and v_mid points of every band and three points in all must be there.
    """
    delays = np.asarray(delays, float)
    if delays.shape != (4, POINTS):
        raise RangeError(f"expected a 4 x {POINTS} delay table, got {delays.shape}")
    for band, row in enumerate(delays):
        good = np.isfinite(row)
        if not (good[-1] and good[POINTS // 2]) or good.sum() < 3:
            raise RangeError(f"band {band}: the top, v_mid or three points in all are missing")
        if np.any(row[good] <= 0):
            raise RangeError(f"band {band}: a delay is not positive")
        if np.any(np.diff(row[good]) >= 0):
            raise RangeError(f"band {band}: delay does not fall with vctrl")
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


def check_clocks(clocks_mhz):
    """The reference of each band's table, band 0 at FAST_MHZ and band 3 at SLOW_MHZ.

    The line's delay at one vctrl moves with the reference that clocks it, so
    a margin is read only from a table clocked at the frequency it names.
    """
    try:
        clocks = np.asarray(clocks_mhz, float)
    except (TypeError, ValueError):
        clocks = np.full(0, np.nan)
    if clocks.shape != (BANDS,) or not np.all(np.isfinite(clocks)) or np.any(clocks <= 0):
        raise RangeError(f"expected one positive reference for each of {BANDS} bands, "
                         f"got {clocks_mhz!r}")
    if clocks[0] != FAST_MHZ or clocks[-1] != SLOW_MHZ:
        raise RangeError(f"band 0 must be clocked at {FAST_MHZ:g} MHz and band 3 at "
                         f"{SLOW_MHZ:g} MHz, got {clocks[0]:g} and {clocks[-1]:g}")
    return clocks


def figures(delays, vdd, clocks_mhz):
    """Range, least overlap, R13 margins and the reach ratio of a delay table.

    clocks_mhz gives the reference of each band's table. Where a band's
    bottom point is missing, its lowest clean point stands in, which
    understates the slow end, so fmin reads high and the overlap low.
    """
    delays = check_table(delays)
    check_clocks(clocks_mhz)
    v = vctrl_points(vdd)
    mid, high = POINTS // 2, POINTS - 1

    def slow_end(band):
        good = np.isfinite(delays[band])
        return delays[band][good][0]

    def span(band):
        return slow_end(band) - delays[band, high]

    out = {
        "fmax_mhz": 1e-6 / delays[0, high],
        "fmin_mhz": 1e-6 / slow_end(3),
    }
    overlaps = []
    for band in range(3):
        shared = slow_end(band) - delays[band + 1, high]
        overlaps.append(100 * shared / min(span(band), span(band + 1)))
    out["overlap_pct"] = min(overlaps)

    def lock(band, mhz):
        good = np.isfinite(delays[band])
        return lock_vctrl(v[good], delays[band][good], 1e-6 / mhz)

    out["margin_top_mv"] = 1e3 * (v[high] - lock(0, FAST_MHZ))
    out["margin_bottom_mv"] = 1e3 * (lock(3, SLOW_MHZ) - v[0])
    out["reach_ratio"] = max(delays[band + 1, high] / delays[band, mid] for band in range(3))
    return out


# ------------------------------------------------------------------------------
# v_mid delay against two periods
# ------------------------------------------------------------------------------
def vmid_edge_delays(rref, linein, rfb, window, period, edges, band):
    """Delays of the first edges through the line inside one armed window.

    window is (armed, end), with the line empty when it is armed and again
    by the end, so arrivals pair with launches by count. Each launch is timed
    from the reference edge that opened the gate for it.
    """
    rref, linein, rfb = (np.asarray(x, float) for x in (rref, linein, rfb))
    start, end = window
    launch = linein[(linein > start) & (linein < end)]
    arrive = rfb[(rfb > start) & (rfb < end)]
    if len(launch) < edges:
        raise RangeError(f"band {band}: {len(launch)} line edges, {edges} needed")
    if len(arrive) != len(launch):
        raise RangeError(f"band {band}: {len(arrive)} arrivals for {len(launch)} line edges, "
                         "so the line lost an edge or held one past the window")
    pads = []
    for edge in launch[:edges]:
        before = rref[rref < edge]
        if len(before) == 0 or edge - before[-1] > period / 2:
            raise RangeError(f"band {band}: a line edge has no reference edge to launch it")
        pads.append(before[-1])
    delay = arrive[:edges] - np.asarray(pads)
    if np.any(delay <= 0):
        raise RangeError(f"band {band}: an arrival precedes its launch")
    return delay


def vmid_figures(delays, mhz=FAST_MHZ):
    """Longest v_mid delay over the bands, its band, and its room to two periods.

    delays holds one row a band, each the delays of the first edges after
    arming, of which the longest counts.
    """
    delays = np.asarray(delays, float)
    if delays.ndim != 2 or delays.shape[0] != BANDS or delays.shape[1] < 1:
        raise RangeError(f"expected one row of edge delays for each of {BANDS} bands, "
                         f"got shape {delays.shape}")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise RangeError("a v_mid delay is missing or not positive")
    longest = delays.max(axis=1)
    band = int(np.argmax(longest))
    return {
        "vmid_delay_max_ns": 1e9 * longest[band],
        "vmid_delay_band": band,
        "vmid_room_ps": 1e12 * (2e-6 / mhz - longest[band]),
    }
