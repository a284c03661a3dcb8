# ==============================================================================
# test_measure.py        Known-answer tests of the bench measurements
# ==============================================================================

import math

import numpy as np
import pytest

from benches.measure import (
    average_power,
    choose_band,
    crossings,
    delays_by_count,
    peak_to_peak,
    phase_errors,
    settled,
    worst,
)

NS = 1e-9
PS = 1e-12
FS = 1e-15
MA = 1e-3

# trapezoid clock, 1.2 V swing, 1 ns edges
CLOCK_T = np.array([0, 1, 2, 3, 4, 5]) * NS
CLOCK_V = np.array([0, 1.2, 1.2, 0, 0, 1.2])


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def test_crossings_ramp():
    t = np.array([0, 1, 2, 3]) * NS
    v = np.array([0, 0.4, 0.8, 1.2])
    found = crossings(t, v, 0.6, "rise")
    assert found.shape == (1,)
    assert abs(found[0] - 1.5 * NS) < FS


def test_crossings_rise_and_fall_differ():
    # The level sits at a quarter of the swing, so a slope taken the wrong way
    # round lands on the other quarter point.
    rise = crossings(CLOCK_T, CLOCK_V, 0.3, "rise")
    fall = crossings(CLOCK_T, CLOCK_V, 0.3, "fall")
    np.testing.assert_allclose(rise, [0.25 * NS, 4.25 * NS], rtol=0, atol=FS)
    np.testing.assert_allclose(fall, [2.75 * NS], rtol=0, atol=FS)


def test_crossings_sample_on_level_counts_once():
    t = np.array([0, 1, 2, 3]) * NS
    v = np.array([0, 0.6, 1.2, 0])
    np.testing.assert_allclose(crossings(t, v, 0.6, "rise"), [1 * NS], rtol=0, atol=FS)
    np.testing.assert_allclose(crossings(t, v, 0.6, "fall"), [2.5 * NS], rtol=0, atol=FS)


def test_crossings_none_found():
    assert crossings(CLOCK_T, CLOCK_V, 1.5, "rise").size == 0


@pytest.mark.parametrize(
    "t, v, level, edge",
    [
        (CLOCK_T, CLOCK_V, 0.6, "both"),
        ([], [], 0.6, "rise"),
        (CLOCK_T, CLOCK_V[:-1], 0.6, "rise"),
        (CLOCK_T, np.where(CLOCK_V > 1, np.nan, CLOCK_V), 0.6, "rise"),
        (CLOCK_T, np.where(CLOCK_V > 1, np.inf, CLOCK_V), 0.6, "rise"),
        (CLOCK_T[::-1], CLOCK_V, 0.6, "rise"),
        (np.array([0, 1, 1, 3, 4, 5]) * NS, CLOCK_V, 0.6, "rise"),
        (CLOCK_T, CLOCK_V, math.nan, "rise"),
    ],
    ids=["edge", "empty", "length", "nan", "inf", "reversed", "repeated", "level"],
)
def test_crossings_rejects(t, v, level, edge):
    with pytest.raises(ValueError):
        crossings(t, v, level, edge)


# ------------------------------------------------------------------------------
# delays_by_count
# ------------------------------------------------------------------------------

def test_delays_pair_in_order():
    launch = np.array([1, 3, 5, 7]) * NS
    arrive = np.array([2.2, 4.5, 6.9]) * NS
    np.testing.assert_allclose(delays_by_count(launch, arrive), [1.2 * NS, 1.5 * NS, 1.9 * NS], rtol=0, atol=FS)


def test_delays_longer_than_a_period():
    # nearest-edge pairing would give 1 ns here
    launch = np.array([1, 3, 5, 7]) * NS
    arrive = np.array([4, 6, 8]) * NS
    np.testing.assert_allclose(delays_by_count(launch, arrive), [3 * NS] * 3, rtol=0, atol=FS)


@pytest.mark.parametrize(
    "launch, arrive",
    [
        ([1 * NS, 3 * NS], [0.5 * NS, 4 * NS]),
        ([1 * NS, 3 * NS], [2 * NS, 2.5 * NS]),
        ([3 * NS, 1 * NS], [4 * NS, 5 * NS]),
        ([1 * NS, 3 * NS], [5 * NS, 4 * NS]),
        ([], [1 * NS]),
        ([1 * NS], []),
        ([1 * NS, math.nan], [2 * NS, 4 * NS]),
    ],
    ids=["early-first", "early-second", "launch-order", "arrive-order", "no-launch", "no-arrival", "nan"],
)
def test_delays_rejects(launch, arrive):
    with pytest.raises(ValueError):
        delays_by_count(launch, arrive)


# ------------------------------------------------------------------------------
# phase_errors
# ------------------------------------------------------------------------------

def test_phase_errors_sign_and_window():
    ref = np.array([0, 2, 4, 6]) * NS
    fb = np.array([0.1, 1.95, 4.02]) * NS
    errors = phase_errors(ref, fb, 2 * NS)
    np.testing.assert_allclose(errors, [100 * PS, -50 * PS, 20 * PS], rtol=0, atol=FS)


def test_phase_errors_takes_nearest_edge():
    ref = np.array([10]) * NS
    fb = np.array([9.3, 10.4]) * NS
    np.testing.assert_allclose(phase_errors(ref, fb, 2 * NS), [400 * PS], rtol=0, atol=FS)
    fb = np.array([9.6, 10.7]) * NS
    np.testing.assert_allclose(phase_errors(ref, fb, 2 * NS), [-400 * PS], rtol=0, atol=FS)


@pytest.mark.parametrize(
    "ref, fb, period",
    [
        ([0, 2 * NS], [0.1 * NS], 0),
        ([0, 2 * NS], [0.1 * NS], -2 * NS),
        ([0, 2 * NS], [0.1 * NS], math.nan),
        ([0], [1.2 * NS], 2 * NS),
        ([], [0.1 * NS], 2 * NS),
        ([0, 2 * NS], [], 2 * NS),
        ([2 * NS, 0], [0.1 * NS], 2 * NS),
        ([0, math.nan], [0.1 * NS], 2 * NS),
    ],
    ids=["zero-period", "negative-period", "nan-period", "no-match", "no-ref", "no-fb", "order", "nan"],
)
def test_phase_errors_rejects(ref, fb, period):
    with pytest.raises(ValueError):
        phase_errors(ref, fb, period)


# ------------------------------------------------------------------------------
# peak_to_peak
# ------------------------------------------------------------------------------

def test_peak_to_peak():
    assert abs(peak_to_peak([3 * PS, -2 * PS, 1 * PS]) - 5 * PS) < FS
    assert abs(peak_to_peak([-2 * PS, 3 * PS]) - 5 * PS) < FS


@pytest.mark.parametrize("x", [[], [1.0, math.nan], [math.inf, 0.0]], ids=["empty", "nan", "inf"])
def test_peak_to_peak_rejects(x):
    with pytest.raises(ValueError):
        peak_to_peak(x)


# ------------------------------------------------------------------------------
# average_power
# ------------------------------------------------------------------------------

POWER_T = np.array([0, 1, 2, 3, 4]) * NS
POWER_I = np.array([0, 1, 2, 3, 4]) * MA


def test_average_power_constant():
    assert average_power(POWER_T, np.full(5, 1 * MA), 1.2, 0, 4 * NS) == pytest.approx(1.2 * MA, rel=1e-12)


def test_average_power_ramp_on_samples():
    assert average_power(POWER_T, POWER_I, 1.2, 1 * NS, 3 * NS) == pytest.approx(2.4 * MA, rel=1e-12)


def test_average_power_ramp_between_samples():
    assert average_power(POWER_T, POWER_I, 1.2, 0.5 * NS, 2.5 * NS) == pytest.approx(1.8 * MA, rel=1e-12)


def test_average_power_supply_waveform_and_sign():
    vdd = np.array([1.2, 1.2, 1.0, 1.0, 1.0])
    i = np.array([2, 2, 2, 2, 2]) * MA
    # 0 to 1 ns at 2.4 mW, 1 to 2 ns ramping down to 2.0 mW, then 2.0 mW
    assert average_power(POWER_T, i, vdd, 0, 4 * NS) == pytest.approx(2.15 * MA, rel=1e-12)
    assert average_power(POWER_T, -i, vdd, 0, 4 * NS) == pytest.approx(-2.15 * MA, rel=1e-12)


@pytest.mark.parametrize(
    "t, i, vdd, t0, t1",
    [
        (POWER_T, POWER_I, 1.2, -1 * NS, 2 * NS),
        (POWER_T, POWER_I, 1.2, 1 * NS, 5 * NS),
        (POWER_T, POWER_I, 1.2, 2 * NS, 2 * NS),
        (POWER_T, POWER_I, 1.2, 3 * NS, 1 * NS),
        (POWER_T, POWER_I[:-1], 1.2, 0, 1 * NS),
        (POWER_T, POWER_I, np.ones(4), 0, 1 * NS),
        (POWER_T, np.where(POWER_I > 3.5 * MA, np.nan, POWER_I), 1.2, 0, 1 * NS),
        (POWER_T, POWER_I, math.nan, 0, 1 * NS),
        (POWER_T[::-1], POWER_I, 1.2, 0, 1 * NS),
        ([], [], 1.2, 0, 1 * NS),
    ],
    ids=["before", "after", "zero-width", "reversed", "length", "vdd-length", "nan", "nan-vdd", "order", "empty"],
)
def test_average_power_rejects(t, i, vdd, t0, t1):
    with pytest.raises(ValueError):
        average_power(t, i, vdd, t0, t1)


# ------------------------------------------------------------------------------
# settled
# ------------------------------------------------------------------------------

ERRORS = np.array([50, -30, 4, -3, 2]) * PS


def test_settled():
    assert settled(ERRORS, 5 * PS, 3) is True
    assert settled(ERRORS, 5 * PS, 4) is False
    assert settled(ERRORS, 3 * PS, 3) is False
    assert settled(-ERRORS, 4 * PS, 3) is True


@pytest.mark.parametrize(
    "errors, tolerance, count",
    [
        (ERRORS, 5 * PS, 6),
        (ERRORS, 5 * PS, 0),
        (ERRORS, 5 * PS, 2.5),
        (ERRORS, -5 * PS, 3),
        (ERRORS, math.nan, 3),
        ([], 5 * PS, 1),
        ([1 * PS, math.nan], 5 * PS, 1),
    ],
    ids=["too-many", "zero", "fraction", "negative-tolerance", "nan-tolerance", "empty", "nan"],
)
def test_settled_rejects(errors, tolerance, count):
    with pytest.raises(ValueError):
        settled(errors, tolerance, count)


# ------------------------------------------------------------------------------
# worst
# ------------------------------------------------------------------------------

def test_worst_by_magnitude_both_orders():
    assert worst([3, -7, 5]) == -7
    assert worst([5, -7, 3]) == -7
    assert worst([-2, 9]) == 9
    assert worst([9, -2]) == 9


def test_worst_by_value_both_orders():
    assert worst([-7, 5], key=lambda x: x) == 5
    assert worst([5, -7], key=lambda x: x) == 5
    assert worst([-7, 5], key=lambda x: -x) == -7


def test_worst_over_corners():
    assert worst({"tt": 20 * PS, "ss": -43 * PS, "ff": 31 * PS}) == -43 * PS


@pytest.mark.parametrize("values", [[], {}, [1.0, math.nan]], ids=["empty", "empty-map", "nan"])
def test_worst_rejects(values):
    with pytest.raises(ValueError):
        worst(values)


# ------------------------------------------------------------------------------
# choose_band
# ------------------------------------------------------------------------------

VCTRL = np.linspace(0.3, 0.9, 7)


def line(slow, fast):
    """Delay falling linearly from slow at 0.3 V to fast at 0.9 V."""
    return VCTRL, slow + (fast - slow) * (VCTRL - 0.3) / 0.6


# At 2 ns the ratio margins are 1.2, 1.333 and 1.067, and band 3 is too slow.
BANDS = {
    0: line(2.4 * NS, 1.2 * NS),
    1: line(3.0 * NS, 1.5 * NS),
    2: line(3.75 * NS, 1.875 * NS),
    3: line(4.7 * NS, 2.35 * NS),
}


def test_choose_band_margin_and_vctrl():
    band, vctrl = choose_band(BANDS, 2 * NS, 350 * PS)
    assert band == 1
    assert vctrl == pytest.approx(0.56, abs=1e-12)


def test_choose_band_order_does_not_matter():
    reversed_bands = dict(reversed(list(BANDS.items())))
    band, vctrl = choose_band(reversed_bands, 2 * NS, 350 * PS)
    assert band == 1
    assert vctrl == pytest.approx(0.56, abs=1e-12)


def test_choose_band_margin_is_a_ratio():
    # Band 0 has 0.65 ns of headroom against 0.55 ns for band 1, but the
    # smaller ratio (1.325 against 1.375).
    curves = {0: line(2.65 * NS, 1.3 * NS), 1: line(2.75 * NS, 1.45 * NS)}
    assert choose_band(curves, 2 * NS, 300 * PS)[0] == 1
    assert choose_band(dict(reversed(list(curves.items()))), 2 * NS, 300 * PS)[0] == 1


def test_choose_band_rising_delay():
    curves = {0: (VCTRL, line(2.4 * NS, 1.2 * NS)[1][::-1])}
    band, vctrl = choose_band(curves, 2 * NS, 100 * PS)
    assert band == 0
    assert vctrl == pytest.approx(0.75, abs=1e-12)


def test_choose_band_unsorted_points():
    order = [3, 0, 6, 1, 5, 2, 4]
    vctrl, delay = BANDS[1]
    band, v = choose_band({1: (vctrl[order], delay[order])}, 2 * NS, 350 * PS)
    assert (band, v) == (1, pytest.approx(0.56, abs=1e-12))


@pytest.mark.parametrize(
    "curves, period, late",
    [
        (BANDS, 10 * NS, 350 * PS),
        (BANDS, 2 * NS, 1.5 * NS),
        (BANDS, 2 * NS, -0.6 * NS),
        (BANDS, 0, 350 * PS),
        (BANDS, -2 * NS, 350 * PS),
        (BANDS, 2 * NS, math.nan),
        ({}, 2 * NS, 350 * PS),
        ({1: (VCTRL, BANDS[1][1][:-1])}, 2 * NS, 350 * PS),
        ({1: (VCTRL, np.where(VCTRL > 0.8, np.nan, BANDS[1][1]))}, 2 * NS, 350 * PS),
        ({1: (VCTRL, np.array([3.0, 2.5, 2.0, 2.2, 1.8, 1.6, 1.5]) * NS)}, 2 * NS, 350 * PS),
        ({1: (np.full(7, 0.5), BANDS[1][1])}, 2 * NS, 350 * PS),
        ({1: (VCTRL[:1], BANDS[1][1][:1])}, 2 * NS, 350 * PS),
        ({1: BANDS[1][1]}, 2 * NS, 350 * PS),
    ],
    ids=[
        "no-band", "too-late", "too-early", "zero-period", "negative-period", "nan-late",
        "empty", "length", "nan", "not-monotonic", "flat-vctrl", "one-point", "no-pair",
    ],
)
def test_choose_band_rejects(curves, period, late):
    with pytest.raises(ValueError):
        choose_band(curves, period, late)
