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
    # a step of 1 mV at 0.2 T after each edge, and 2 mV after the last
    edges = period * np.arange(2, 9)
    vctrl = np.full_like(t, 0.4)
    for k, edge in enumerate(edges):
        vctrl[t >= edge + 0.2 * period] += 2e-3 if k == len(edges) - 1 else 1e-3
    steps = pdcp.steps_per_cycle(t, vctrl, edges)
    assert steps == pytest.approx([1e-3] * 6 + [2e-3], rel=1e-9)


def test_steps_per_cycle_short_record_fails():
    edges = [2e-9, 4e-9, 6e-9]
    # the last reading falls at 7.5 ns, the first at 1.5 ns
    t = np.linspace(0, 7.4e-9, 741)
    with pytest.raises(ValueError):
        pdcp.steps_per_cycle(t, np.zeros_like(t), edges)
    t = np.linspace(1.6e-9, 20e-9, 1841)
    with pytest.raises(ValueError):
        pdcp.steps_per_cycle(t, np.zeros_like(t), edges)
    with pytest.raises(ValueError):
        pdcp.steps_per_cycle(np.linspace(0, 20e-9, 201), np.zeros(201), [6e-9])


def test_schedule_judges_all_but_the_first_cycle_of_each_error():
    shifts = np.asarray(pdcp.schedule()) * 1e12
    judged = pdcp.judged_cycles()
    assert judged == [[9, 10, 11, 12], [14, 15, 16, 17], [19, 20]]
    assert len(shifts) == judged[-1][-1] + 1
    assert list(shifts[:pdcp.START_CYCLES]) == [0.0] * pdcp.START_CYCLES
    for error, cycles in zip(pdcp.ERRORS_PS, judged):
        # the cycle before the first judged one already holds the same error
        assert list(shifts[cycles[0] - 1:cycles[-1] + 1]) == pytest.approx([error] * (len(cycles) + 1))


def test_run_ends_after_the_last_reading_and_before_another_rise():
    text, info = pdcp.stimulus(1.2)
    period = info["period"]
    assert period == pytest.approx(2e-9)
    rises = [info["start"] + n * period for n in range(len(pdcp.schedule()))]
    last_read = rises[-1] + (1 - pdcp.READ_BEFORE) * period
    assert last_read < info["stop"] < rises[-1] + period - 40e-12
    text = pdcp.deck("* header", "* cells", 1.2, info)
    assert f".param t_stop = {info['stop']:.6e}" in text
    assert ".param period = 2.000000e-09" in text


def synthetic_run(vdd, offset_ps, gain=30e-6, drop=None):
    """Reference clock and vctrl whose net charge a cycle is gain * (error - offset) volts."""
    _, info = pdcp.stimulus(vdd)
    period = info["period"]
    shifts = np.asarray(pdcp.schedule()) * 1e12
    ref = info["start"] + period * np.arange(len(shifts))
    t = np.arange(0.0, info["stop"], 1e-12)
    edge = 80e-12
    points = [(0.0, 0.0)]
    for r in ref:
        points += [(r - edge / 2, 0.0), (r + edge / 2, vdd),
                   (r + period / 2 - edge / 2, vdd), (r + period / 2 + edge / 2, 0.0)]
    times, levels = zip(*points)
    clock = np.interp(t, times, levels)
    vctrl = np.full_like(t, vdd / 2)
    for r, shift in zip(ref, shifts):
        vctrl[t >= r + period / 10] += gain * (shift - offset_ps)
    if drop is not None:
        r = ref[drop]
        clock[(t > r - period / 2) & (t < r + period / 2 + edge)] = 0.0
    return {"time": t, "ref": clock, "vctrl": vctrl}, info


def test_figures_known_offset_and_gain():
    w, info = synthetic_run(1.2, 7.0)
    out = pdcp.figures(w, 1.2, info)
    assert out["offset_ps"] == pytest.approx(7.0, abs=0.01)
    assert out["gain_uv_per_ps"] == pytest.approx(30.0, rel=1e-3)
    w, info = synthetic_run(1.14, -12.0, gain=20e-6)
    out = pdcp.figures(w, 1.14, info)
    assert out["offset_ps"] == pytest.approx(-12.0, abs=0.01)
    assert out["gain_uv_per_ps"] == pytest.approx(20.0, rel=1e-3)


def test_figures_missing_rise_or_short_record_fails():
    w, info = synthetic_run(1.2, 0.0, drop=3)
    with pytest.raises(ValueError):
        pdcp.figures(w, 1.2, info)
    w, info = synthetic_run(1.2, 0.0)
    cut = w["time"] < info["stop"] - 0.2 * info["period"]
    with pytest.raises(ValueError):
        pdcp.figures({k: v[cut] for k, v in w.items()}, 1.2, info)


def test_offset_takes_the_errors_in_any_order():
    errors = [0.0, -30.0, 30.0]
    changes = [[2e-6 * (e - 5.0)] for e in errors]
    assert pdcp.offset_ps(errors, changes) == pytest.approx(5.0, abs=1e-9)
    assert pdcp.offset_ps(errors[::-1], changes[::-1]) == pytest.approx(5.0, abs=1e-9)
