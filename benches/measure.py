# ==============================================================================
# measure.py             Edge, phase and power measurements
# ==============================================================================

import math
import operator
from collections.abc import Mapping

import numpy as np

EDGES = ("rise", "fall")


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _series(name, x):
    """A non-empty, finite, one-dimensional float array."""
    try:
        arr = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name}: not numeric") from err
    if arr.ndim != 1:
        raise ValueError(f"{name}: expected one dimension, got {arr.ndim}")
    if arr.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(arr)):
        raise ValueError(f"{name}: NaN or inf")
    return arr


def _increasing(name, x):
    arr = _series(name, x)
    if np.any(np.diff(arr) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return arr


def _scalar(name, x):
    try:
        value = float(x)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name}: not a number") from err
    if not math.isfinite(value):
        raise ValueError(f"{name}: NaN or inf")
    return value


def _same_length(*pairs):
    lengths = {name: len(arr) for name, arr in pairs}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"length mismatch: {lengths}")


# ------------------------------------------------------------------------------
# Edges and phase
# ------------------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, linearly interpolated."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    t = _increasing("t", t)
    v = _series("v", v)
    _same_length(("t", t), ("v", v))
    level = _scalar("level", level)

    # A sample exactly at the level counts as high, so a touch yields one rise
    # and one fall instead of two rises.
    high = v >= level
    if edge == "rise":
        k = np.flatnonzero(~high[:-1] & high[1:])
    else:
        k = np.flatnonzero(high[:-1] & ~high[1:])

    fraction = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + fraction * (t[k + 1] - t[k])


def delays_by_count(launch, arrive):
    """Delay of the k-th arrival after the k-th launch, for every pair."""
    launch = _increasing("launch", launch)
    arrive = _increasing("arrive", arrive)

    n = min(launch.size, arrive.size)
    delay = arrive[:n] - launch[:n]
    early = np.flatnonzero(delay < 0)
    if early.size:
        k = early[0]
        raise ValueError(f"arrival {k} at {arrive[k]:.6g} s precedes its launch at {launch[k]:.6g} s")
    return delay


def phase_errors(ref, fb, period):
    """Signed error fb - ref for every ref edge with a fb edge inside half a period."""
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    ref = _increasing("ref", ref)
    fb = _increasing("fb", fb)

    # nearest feedback edge on either side
    right = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    left = np.clip(right - 1, 0, fb.size - 1)
    after = fb[right] - ref
    before = fb[left] - ref
    error = np.where(np.abs(before) < np.abs(after), before, after)

    # Half a period exactly is left out, because the edges either side are
    # then equally near and the sign is undefined.
    error = error[np.abs(error) < period / 2]
    if error.size == 0:
        raise ValueError("no feedback edge within half a period of any reference edge")
    return error


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def average_power(t, i, vdd, t0, t1):
    """Mean of vdd*i over [t0, t1], with i positive into the circuit."""
    t = _increasing("t", t)
    i = _series("i", i)
    _same_length(("t", t), ("i", i))
    if np.ndim(vdd) == 0:
        vdd = _scalar("vdd", vdd)
    else:
        vdd = _series("vdd", vdd)
        _same_length(("t", t), ("vdd", vdd))
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if t1 <= t0:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] s is empty or reversed")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] s outside data [{t[0]:.6g}, {t[-1]:.6g}] s")

    power = vdd * i
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    return float(np.trapezoid(values, times) / (t1 - t0))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def peak_to_peak(x):
    """Largest minus smallest value."""
    x = _series("x", x)
    return float(x.max() - x.min())


def settled(errors, tolerance, count):
    """True if the last count errors all lie within +-tolerance."""
    errors = _series("errors", errors)
    tolerance = _scalar("tolerance", tolerance)
    if tolerance < 0:
        raise ValueError(f"tolerance must not be negative, got {tolerance}")
    try:
        n = operator.index(count)
    except TypeError as err:
        raise ValueError(f"count must be an integer, got {count!r}") from err
    if isinstance(count, bool) or n < 1:
        raise ValueError(f"count must be positive, got {count!r}")
    if n > errors.size:
        raise ValueError(f"count {n} exceeds the {errors.size} errors available")
    return bool(np.all(np.abs(errors[-n:]) <= tolerance))


def worst(values, key=abs):
    """The value with the largest key; a mapping is judged by its values."""
    if isinstance(values, Mapping):
        values = values.values()
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")

    keys = [key(value) for value in values]
    for value, k in zip(values, keys):
        if k != k:
            raise ValueError(f"key of {value!r} is NaN")
    return values[max(range(len(values)), key=keys.__getitem__)]


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

def _band_curve(band, curve):
    """A band's open-loop curve sorted by vctrl, delay strictly monotonic."""
    try:
        vctrl, delay = curve
    except (TypeError, ValueError) as err:
        raise ValueError(f"band {band}: expected (vctrl, delay)") from err
    vctrl = _series(f"band {band} vctrl", vctrl)
    delay = _series(f"band {band} delay", delay)
    _same_length(("vctrl", vctrl), ("delay", delay))
    if vctrl.size < 2:
        raise ValueError(f"band {band}: needs at least two points")
    if np.any(delay <= 0):
        raise ValueError(f"band {band}: delay not positive")

    order = np.argsort(vctrl)
    vctrl, delay = vctrl[order], delay[order]
    if np.any(np.diff(vctrl) == 0):
        raise ValueError(f"band {band}: repeated vctrl point")
    step = np.diff(delay)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise ValueError(f"band {band}: delay not strictly monotonic in vctrl")
    return vctrl, delay


def choose_band(curves, period, late):
    """Band with the most ratio margin around period, and the vctrl giving period + late."""
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    late = _scalar("late", late)
    if not isinstance(curves, Mapping) or not curves:
        raise ValueError("curves must map each band to (vctrl, delay)")
    checked = {band: _band_curve(band, curve) for band, curve in curves.items()}

    # margin in ratio terms
    best, best_margin = None, -math.inf
    for band, (vctrl, delay) in checked.items():
        low, high = delay.min(), delay.max()
        if not low <= period <= high:
            continue
        margin = min(high / period, period / low)
        if margin > best_margin:
            best, best_margin = band, margin
    if best is None:
        raise ValueError(f"no band covers a period of {period:.6g} s")

    vctrl, delay = checked[best]
    target = period + late
    if not delay.min() <= target <= delay.max():
        raise ValueError(
            f"band {best}: delay {target:.6g} s outside its range "
            f"[{delay.min():.6g}, {delay.max():.6g}] s"
        )
    if delay[0] > delay[-1]:
        vctrl, delay = vctrl[::-1], delay[::-1]
    return best, float(np.interp(target, delay, vctrl))
