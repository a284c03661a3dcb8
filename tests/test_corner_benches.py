# ==============================================================================
# test_corner_benches.py Checker and pdcp measurements against known answers
# ==============================================================================

import numpy as np
import pytest

from benches import checker, pdcp, spicekit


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


def test_schedule_walks_the_feedback_later_through_a_period():
    errors = checker.schedule(2e-9)
    assert max(errors) == 1000.0 and min(errors) == -1000.0
    assert errors[0] == checker.FINE_START and errors[-1] == -checker.FINE_START
    assert 0.0 not in errors
    # lags rise to half a period, then leads fall from it, as one later walk
    split = errors.index(1000.0) + 1
    lags, leads = errors[:split], errors[split:]
    assert np.all(np.diff(lags) > 0) and np.all(np.diff(leads) > 0)
    assert all(e > 0 for e in lags) and all(e < 0 for e in leads)
    assert max(np.diff(lags)) <= checker.COARSE_PS and max(np.diff(leads)) <= checker.COARSE_PS
    assert [e for e in lags if e <= 150] == list(range(checker.FINE_START, 151, checker.FINE_PS))


def test_segments_move_the_feedback_only_later():
    ref, fb, plan, stop = checker.segments()
    assert [p["mhz"] for p in plan] == list(checker.FREQS_MHZ)
    # one feedback edge is shared at each half-period wrap
    assert len(fb) == len(ref) - len(plan)
    fb = np.asarray(fb)
    spacing = np.diff(fb)
    # each step is taken in the period of the edge before it
    periods = np.asarray(checker.periods_of(fb[:-1], plan))
    assert np.all(spacing >= periods * 0.999)
    assert np.all(spacing <= periods + checker.COARSE_PS * 1e-12 + 1e-15)
    assert stop > ref[-1]


def test_segments_put_each_error_at_its_reference_edge():
    ref, fb, plan, stop = checker.segments()
    ref = np.asarray(ref)
    fb = np.asarray(fb)
    for seg in plan:
        first = int(np.argmin(np.abs(ref - seg["start"]))) + checker.LOCK_CYCLES
        for k, e in enumerate(seg["errors"]):
            nearest = fb[np.argmin(np.abs(fb - ref[first + k]))]
            assert (nearest - ref[first + k]) * 1e12 == pytest.approx(e, abs=1e-3)


def test_deck_sets_the_stop_time():
    text = checker.deck("* header", "* cells", 1.2, 4.25e-7)
    assert ".param t_stop = 4.250000e-07" in text
    assert text.splitlines()[0].startswith("Checker windows")
    assert ".include stimulus.spice" in text


def test_plain_deck_fails_without_the_parameter_line(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bare.sp").write_text("title\n.param steps = 50\n.param steps = 60\n")
    monkeypatch.setattr(spicekit, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        spicekit.plain_deck("bare", "", "", 1.2, t_stop="1e-7")
    with pytest.raises(ValueError):
        spicekit.plain_deck("bare", "", "", 1.2, steps=40)
    with pytest.raises(FileNotFoundError):
        spicekit.plain_deck("missing", "", "", 1.2)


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
