# ==============================================================================
# test_corner_benches.py Checker and pdcp measurements against known answers
# ==============================================================================

import numpy as np
import pytest

from benches import checker, pdcp


# ------------------------------------------------------------------------------
# Checker
# ------------------------------------------------------------------------------

def test_worst_window_in_either_order():
    # 70 ps is 10 ps from the low limit, 280 ps is 20 ps from the high one
    assert checker.worst_window([70.0, 150.0, 280.0]) == 70.0
    assert checker.worst_window([280.0, 150.0, 70.0]) == 70.0
    assert checker.worst_window([295.0, 150.0, 80.0]) == 295.0
    assert checker.worst_window([80.0, 150.0, 295.0]) == 295.0


def test_worst_window_empty_fails():
    with pytest.raises(ValueError):
        checker.worst_window([])


def test_schedule_covers_both_signs_to_half_a_period():
    errors = checker.schedule(2e-9)
    assert min(errors) == -1000.0 and max(errors) == 1000.0
    assert 0.0 in errors
    # leads walk down, lags walk up, by no more than the coarse step
    leads = errors[:errors.index(0.0)]
    lags = errors[errors.index(0.0) + 1:]
    assert np.all(np.diff(leads) < 0) and np.all(np.diff(lags) > 0)
    assert max(np.abs(np.diff(leads))) <= checker.COARSE_PS


def test_segments_never_jump_the_feedback_early():
    ref, fb, plan, stop = checker.segments()
    shift = np.asarray(fb) - np.asarray(ref)
    assert np.min(np.diff(shift)) >= -checker.COARSE_PS * 1e-12 - 1e-15
    assert [p["mhz"] for p in plan] == list(checker.FREQS_MHZ)
    assert stop > ref[-1]


# ------------------------------------------------------------------------------
# Detector and pump offset
# ------------------------------------------------------------------------------

def test_offset_known():
    # 2 uV a cycle per ps, zero charge 7 ps late
    errors = [-30.0, 0.0, 30.0]
    changes = [[2e-6 * (e - 7.0)] * 4 for e in errors]
    assert pdcp.offset_ps(errors, changes) == pytest.approx(7.0, abs=1e-9)
    changes = [[2e-6 * (e + 12.0)] * 4 for e in errors]
    assert pdcp.offset_ps(errors, changes) == pytest.approx(-12.0, abs=1e-9)


def test_offset_wrong_sign_fails():
    errors = [-30.0, 0.0, 30.0]
    changes = [[-2e-6 * e] * 4 for e in errors]
    with pytest.raises(ValueError):
        pdcp.offset_ps(errors, changes)


def test_offset_garbled_fails():
    with pytest.raises(ValueError):
        pdcp.offset_ps([-30.0, 30.0], [[1e-6], [np.nan]])
    with pytest.raises(ValueError):
        pdcp.offset_ps([0.0], [[1e-6]])


def test_steps_per_cycle_known():
    period = 2e-9
    t = np.linspace(0, 20e-9, 20001)
    vctrl = 0.4 + 1e-3 * t / period
    edges = period * np.arange(2, 9)
    steps = pdcp.steps_per_cycle(t, vctrl, edges)
    assert steps == pytest.approx(np.full(6, 1e-3), rel=1e-6)


def test_steps_per_cycle_short_record_fails():
    t = np.linspace(0, 5e-9, 501)
    with pytest.raises(ValueError):
        pdcp.steps_per_cycle(t, np.zeros_like(t), [2e-9, 4e-9, 6e-9])
