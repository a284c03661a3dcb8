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
