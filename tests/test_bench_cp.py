# ==============================================================================
# test_bench_cp.py       Pump and filter bench helpers on known curves
# ==============================================================================

import math

import numpy as np
import pytest

from benches import cp

NS = 1e-9
PS = 1e-12
FS = 1e-15
UA = 1e-6

VCTRL = np.round(np.arange(0.3, 0.91, 0.1), 3)


# ------------------------------------------------------------------------------
# mismatch_pct
# ------------------------------------------------------------------------------

def pump_currents(wide_at, narrow_at):
    i_up = np.full(VCTRL.size, 20 * UA)
    i_dn = np.full(VCTRL.size, 20 * UA)
    i_up[0], i_dn[0] = 30 * UA, 10 * UA           # outside the window
    i_up[wide_at], i_dn[wide_at] = 21 * UA, 19 * UA
    i_up[narrow_at], i_dn[narrow_at] = 19.5 * UA, 20.5 * UA
    return i_up, i_dn


@pytest.mark.parametrize("wide_at, narrow_at", [(2, 4), (4, 2)])
def test_mismatch_worst_both_orders(wide_at, narrow_at):
    i_up, i_dn = pump_currents(wide_at, narrow_at)
    assert cp.mismatch_pct(VCTRL, i_up, i_dn, 0.35, 0.85) == pytest.approx(10)
    assert cp.mismatch_pct(VCTRL, i_dn, i_up, 0.35, 0.85) == pytest.approx(10)


def test_mismatch_window_edges_included():
    i_up, i_dn = pump_currents(2, 4)
    i_up[1], i_dn[1] = 22 * UA, 18 * UA
    assert cp.mismatch_pct(VCTRL, i_up, i_dn, 0.4, 0.8) == pytest.approx(20)


@pytest.mark.parametrize(
    "vctrl, i_up, i_dn, error",
    [
        (VCTRL + 2, *pump_currents(2, 4), ValueError),
        (VCTRL, np.full(VCTRL.size, -20 * UA), np.full(VCTRL.size, 10 * UA), ValueError),
        (VCTRL[:-1], *pump_currents(2, 4), IndexError),
        (np.array([]), np.array([]), np.array([]), ValueError),
    ],
    ids=["outside-window", "negative", "length", "empty"],
)
def test_mismatch_rejects(vctrl, i_up, i_dn, error):
    with pytest.raises(error):
        cp.mismatch_pct(vctrl, i_up, i_dn, 0.35, 0.85)


def test_mismatch_rejects_nan():
    i_up, i_dn = pump_currents(2, 4)
    i_up[3] = math.nan
    with pytest.raises(ValueError):
        cp.mismatch_pct(VCTRL, i_up, i_dn, 0.35, 0.85)


# ------------------------------------------------------------------------------
# settle_time
# ------------------------------------------------------------------------------

TIME = np.arange(0, 20.001, 0.1) * NS


def shape(*points):
    xs, ys = zip(*points)
    return np.interp(TIME, np.array(xs) * NS, ys)


RISING  = shape((0, 0.0), (1, 0.0), (11, 1.0), (20, 1.0))
FALLING = shape((0, 2.0), (1, 2.0), (11, 1.0), (20, 1.0))
RINGING = shape((0, 0.0), (1, 0.0), (5, 1.0), (6, 1.05), (8, 1.0), (20, 1.0))


@pytest.mark.parametrize("wave", [RISING, FALLING], ids=["from-below", "from-above"])
def test_settle_time_ramp(wave):
    assert cp.settle_time(TIME, wave, 1.0, 0.01, 1 * NS) == pytest.approx(9.9 * NS, abs=FS)


def test_settle_time_last_entry():
    # first entry at 4.96 ns, overshoot, final entry at 7.6 ns
    assert cp.settle_time(TIME, RINGING, 1.0, 0.01, 1 * NS) == pytest.approx(6.6 * NS, abs=FS)


def test_settle_time_inside_from_start():
    assert cp.settle_time(TIME, RISING, 1.0, 0.01, 12 * NS) == 0.0


@pytest.mark.parametrize(
    "time, wave, start",
    [
        (TIME, RISING, 30 * NS),
        (TIME, RISING * 0.9, 1 * NS),
        (TIME, RISING[:-1], 1 * NS),
        (np.array([]), np.array([]), 1 * NS),
    ],
    ids=["start-after-end", "never-settles", "length", "empty"],
)
def test_settle_time_rejects(time, wave, start):
    with pytest.raises(ValueError):
        cp.settle_time(time, wave, 1.0, 0.01, start)


def test_settle_time_rejects_nan():
    with pytest.raises(ValueError):
        cp.settle_time(TIME, np.full(TIME.size, math.nan), 1.0, 0.01, 1 * NS)


# ------------------------------------------------------------------------------
# cross_time
# ------------------------------------------------------------------------------

PRESET = shape((0, 0.0), (1, 0.0), (2.2, 1.2), (20, 1.2))


def test_cross_time_ramp():
    assert cp.cross_time(TIME, PRESET, 0.99 * 1.2, 1 * NS) == pytest.approx(1.188 * NS, abs=FS)
    assert cp.cross_time(TIME, PRESET, 0.6, 1 * NS) == pytest.approx(0.6 * NS, abs=FS)


def test_cross_time_from_later_start():
    assert cp.cross_time(TIME, PRESET, 0.6, 1.3 * NS) == pytest.approx(0.3 * NS, abs=FS)


@pytest.mark.parametrize(
    "time, wave",
    [(TIME, PRESET * 0.5), (TIME, np.full(TIME.size, math.nan)), (TIME, PRESET[:-1]),
     (np.array([]), np.array([]))],
    ids=["never", "nan", "length", "empty"],
)
def test_cross_time_rejects(time, wave):
    with pytest.raises(ValueError):
        cp.cross_time(time, wave, 1.188, 1 * NS)


def test_cross_time_needs_a_rising_edge():
    # high at the start, low from 2 to 4 ns, rising through 1.188 V at 5.188 ns
    wave = shape((0, 1.2), (2, 1.2), (2.2, 0.0), (4, 0.0), (5.2, 1.2), (20, 1.2))
    assert cp.cross_time(TIME, wave, 1.188, 1 * NS) == pytest.approx(4.188 * NS, abs=FS)


def test_cross_time_rejects_nan_sample():
    wave = PRESET.copy()
    wave[np.argmin(abs(TIME - 2.1 * NS))] = math.nan
    with pytest.raises(ValueError):
        cp.cross_time(TIME, wave, 1.188, 1 * NS)


# ------------------------------------------------------------------------------
# offset_ps
# ------------------------------------------------------------------------------

def test_offset_ps():
    assert cp.offset_ps(2 * FS, 20 * UA) == pytest.approx(100)
    assert cp.offset_ps(-2 * FS, 20 * UA) == pytest.approx(-100)
    assert cp.offset_ps(2 * FS, 40 * UA) == pytest.approx(50)


@pytest.mark.parametrize("icp", [0.0, -20 * UA], ids=["zero", "negative"])
def test_offset_ps_rejects(icp):
    with pytest.raises(ValueError):
        cp.offset_ps(2 * FS, icp)


@pytest.mark.parametrize("charge, icp", [(math.nan, 20 * UA), (2 * FS, math.nan)],
                         ids=["nan-charge", "nan-current"])
def test_offset_ps_rejects_nan(charge, icp):
    with pytest.raises(ValueError):
        cp.offset_ps(charge, icp)
