# ==============================================================================
# test_chk.py            Known-answer tests of the checker bench readout
# ==============================================================================

import numpy as np
import pytest

from benches import chk, spicekit

PERIOD = 2e-9


def rows_for(lead_ps, lag_ps, period=PERIOD):
    rows = []
    for e in chk.schedule(period):
        lead_ok = e >= -lead_ps
        lag_ok = e <= lag_ps
        rows.append({"error_ps": e, "lead_ok": lead_ok, "lag_ok": lag_ok,
                     "pass": lead_ok and lag_ok})
    return rows


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lead, lag", [(90, 150), (150, 90)])
def test_window_unequal_both_orders(lead, lag):
    rows = rows_for(lead, lag)
    assert chk.window(rows, -1) == lead
    assert chk.window(rows, +1) == lag


def test_window_stops_at_first_fail():
    rows = rows_for(200, 200)
    for row in rows:
        if row["error_ps"] == 60:
            row["pass"] = False
    assert chk.window(rows, +1) == 55
    assert chk.window(rows, -1) == 200


def test_window_fails_at_lock():
    rows = rows_for(100, 100)
    for row in rows:
        if row["error_ps"] == 0:
            row["pass"] = False
    assert chk.window(rows, +1) == 0


def test_window_without_rows():
    with pytest.raises(ValueError):
        chk.window([], +1)


# ------------------------------------------------------------------------------
# Missed flags
# ------------------------------------------------------------------------------

def test_missed_counts_each_error_once():
    rows = rows_for(100, 400)
    # lags of 300, 325, 350, 375 and 400 ps pass
    assert chk.missed(rows, PERIOD) == 5
    assert chk.missed(rows_for(400, 100), PERIOD) == 5
    assert chk.missed(rows_for(100, 150), PERIOD) == 0


def test_grid_reaches_half_period():
    fine, coarse = chk.error_grid(1 / 600e6)
    assert coarse[0] == 300
    assert abs(coarse[-1] - 833.333) < 0.01
    assert max(fine) == 295


# ------------------------------------------------------------------------------
# Reading the waveform
# ------------------------------------------------------------------------------

def square_flags(errors, pattern, vdd=1.2, start=PERIOD):
    cycles = chk.LOCK_CYCLES + len(errors) * chk.STEP_CYCLES + 2
    t = np.linspace(0, start + cycles * PERIOD, 20000)
    wave = {"time": t}
    for name in ("lead_ok", "lag_ok", "pass"):
        level = np.zeros_like(t)
        for k, ok in enumerate(pattern[name]):
            edge = start + (chk.LOCK_CYCLES + k) * PERIOD
            shift = PERIOD if name == "pass" else 0
            level[(t >= edge + shift) & (t < edge + shift + PERIOD)] = vdd if ok else 0
        wave[name] = level
    return wave


def test_flags_known_levels():
    errors = [-200.0, 0.0, 200.0]
    pattern = {"lead_ok": [0, 1, 1], "lag_ok": [1, 1, 0], "pass": [0, 1, 0]}
    rows = chk.flags(square_flags(errors, pattern), 1.2, PERIOD, PERIOD, errors)
    assert [r["lead_ok"] for r in rows] == [False, True, True]
    assert [r["lag_ok"] for r in rows] == [True, True, False]
    assert [r["pass"] for r in rows] == [False, True, False]
    assert chk.consistent(rows)


def test_flags_short_waveform_fails():
    errors = [-200.0, 0.0, 200.0]
    pattern = {"lead_ok": [1], "lag_ok": [1], "pass": [1]}
    wave = square_flags(errors[:1], pattern)
    with pytest.raises(spicekit.SimulationError):
        chk.flags(wave, 1.2, PERIOD, PERIOD, errors)


def test_flags_missing_signal_fails():
    errors = [0.0]
    wave = square_flags(errors, {"lead_ok": [1], "lag_ok": [1], "pass": [1]})
    del wave["pass"]
    with pytest.raises(KeyError):
        chk.flags(wave, 1.2, PERIOD, PERIOD, errors)


def test_equal_edges_give_equal_breakpoints():
    assert chk.femto(PERIOD + 1e-9) == chk.femto(3e-9)
    assert chk.femto(1.2345e-9) == "1234500f"
