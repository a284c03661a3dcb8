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
    t = np.linspace(0, 6.5e-9, 651)
    with pytest.raises(ValueError):
        pdcp.steps_per_cycle(t, np.zeros_like(t), [2e-9, 4e-9, 6e-9])
    t = np.linspace(2e-9, 20e-9, 1801)
    with pytest.raises(ValueError):
        pdcp.steps_per_cycle(t, np.zeros_like(t), [2e-9, 4e-9, 6e-9])
    with pytest.raises(ValueError):
        pdcp.steps_per_cycle(t, np.zeros_like(t), [6e-9])


def test_feedback_leads_by_the_spine_delay():
    ref, fb, period = pdcp.rises(200.0)
    shifts = pdcp.schedule()
    assert len(fb) == len(ref) == len(shifts)
    assert period == pytest.approx(2e-9)
    lead = (np.asarray(ref) + np.asarray(shifts) - np.asarray(fb)) * 1e12
    assert lead == pytest.approx(np.full(len(ref), 200.0), abs=1e-6)


def test_feedback_lead_out_of_range_fails():
    with pytest.raises(ValueError):
        pdcp.rises(-5.0)
    with pytest.raises(ValueError):
        pdcp.rises(pdcp.FALL_S * 1e12)


def test_every_corner_has_a_lead():
    assert set(pdcp.LEAD_PS) == set(spicekit.CORNERS)
    with pytest.raises(ValueError):
        pdcp.run("nokit", "unused")


def test_cycle_errors_far_late_is_positive():
    ref = np.array([2e-9, 4e-9, 6e-9])
    far = ref + np.array([5e-12, -20e-12, 0.0])
    assert pdcp.cycle_errors(ref, far, 2e-9) * 1e12 == pytest.approx([5.0, -20.0, 0.0], abs=1e-9)


def test_cycle_errors_garbled_fails():
    ref = np.array([2e-9, 4e-9, 6e-9])
    with pytest.raises(ValueError):
        pdcp.cycle_errors(ref, ref[:2], 2e-9)
    with pytest.raises(ValueError):
        pdcp.cycle_errors(ref[:2], ref, 2e-9)
    with pytest.raises(ValueError):
        pdcp.cycle_errors(ref, ref + np.array([0.0, 0.6e-9, 0.0]), 2e-9)
    with pytest.raises(ValueError):
        pdcp.cycle_errors([], [], 2e-9)


def synthetic_run(vdd, offset_ps, misplaced_ps, gain=30e-6, drop_far=None):
    """Pad and far-end clocks and vctrl, with the far end misplaced on every cycle.

    The net charge of each cycle is gain * (error - offset) volts, with the
    error that the far end actually shows.
    """
    ref, fb, period = pdcp.rises(0.0)
    ref = np.asarray(ref)
    far = np.asarray(fb) + misplaced_ps * 1e-12
    edge = 80e-12
    t = np.arange(0.0, ref[-1] + period, 1e-12)

    def clock(rises):
        fall = rises[0] - period / 2
        points = [(0.0, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
        for r in rises:
            points += [(r - edge / 2, 0.0), (r + edge / 2, vdd),
                       (r + period / 2 - edge / 2, vdd), (r + period / 2 + edge / 2, 0.0)]
        times, levels = zip(*points)
        return np.interp(t, times, levels)

    errors = (far - ref) * 1e12
    vctrl = np.full_like(t, vdd / 2)
    for r, e in zip(ref, errors):
        vctrl[t >= r + period / 10] += gain * (e - offset_ps)
    if drop_far is not None:
        far = np.delete(far, drop_far)
    w = {"time": t, "ref": clock(ref), "far": clock(far), "vctrl": vctrl}
    return w, dict(period=period, start=ref[0], arm=pdcp.FALL_S / 2, stop=t[-1])


def test_figures_take_the_errors_read_at_the_far_end():
    # the far end sits 4 ps off the schedule; a fit on the scheduled errors gives 3 ps
    w, info = synthetic_run(1.2, 7.0, 4.0)
    out = pdcp.figures(w, 1.2, info)
    assert out["offset_ps"] == pytest.approx(7.0, abs=0.05)
    assert out["zero_step_ps"] == pytest.approx(4.0, abs=0.05)
    assert out["gain_uv_per_ps"] == pytest.approx(30.0, rel=1e-3)
    w, info = synthetic_run(1.14, -12.0, -3.0, gain=20e-6)
    out = pdcp.figures(w, 1.14, info)
    assert out["offset_ps"] == pytest.approx(-12.0, abs=0.05)
    assert out["zero_step_ps"] == pytest.approx(-3.0, abs=0.05)


def test_figures_far_end_off_the_pad_fails():
    w, info = synthetic_run(1.2, 0.0, pdcp.ALIGN_PS + 5.0)
    with pytest.raises(ValueError):
        pdcp.figures(w, 1.2, info)
    w, info = synthetic_run(1.2, 0.0, -pdcp.ALIGN_PS - 5.0)
    with pytest.raises(ValueError):
        pdcp.figures(w, 1.2, info)


def test_figures_missing_far_edge_fails():
    w, info = synthetic_run(1.2, 0.0, 0.0, drop_far=5)
    with pytest.raises(ValueError):
        pdcp.figures(w, 1.2, info)
    w, info = synthetic_run(1.2, 0.0, 0.0)
    del w["far"]
    with pytest.raises(KeyError):
        pdcp.figures(w, 1.2, info)


def test_pdcp_deck_feedback_through_the_spine_and_armed_late():
    text = pdcp.deck("* header", "* cells", 1.2, dict(period=2e-9, arm=5e-10, stop=5e-8))
    lines = {l.split()[0]: l.split() for l in text.splitlines()
             if l.strip() and not l.startswith(("*", "."))}
    assert lines["xrxf"][1] == "far"
    assert lines["xspine"][1:3] == ["near", "far"]
    assert lines["xdrv"][1:3] == ["lineout", "near"]
    assert lines["rline"][1:3] == ["sfb", "lineout"]
    assert lines["xpfd"][4] == "arm"
    assert lines["rarm"][1:3] == ["arm_s", "arm"]
    assert ".param t_stop = 5.000000e-08" in text
    assert ".param t_arm = 5.000000e-10" in text


def test_pdcp_armed_before_the_first_fall_and_ends_after_the_last_reading():
    text, info = pdcp.stimulus(1.2, 183.0)
    ref, fb, period = pdcp.rises(183.0)
    first_fall = ref[0] - period / 2
    assert first_fall == pytest.approx(pdcp.FALL_S)
    # arm has risen, through its 100 ps edge, before the pad clock starts to fall
    assert 0 < info["arm"] + 100e-12 < first_fall - 40e-12
    # the last reading of vctrl is inside the run, a rise after it is not
    last_read = ref[-1] + (1 - pdcp.READ_BEFORE) * period
    assert last_read < info["stop"] < ref[-1] + period - 40e-12
    # every error is judged on its last cycle, after at least one compared cycle
    assert pdcp.STEP_CYCLES >= 2 and pdcp.START_CYCLES >= 3
    assert len(ref) == pdcp.START_CYCLES + (len(pdcp.ERRORS_PS) - 1) * pdcp.STEP_CYCLES
    assert pdcp.judged_cycles() == [2, 4, 6]
    shifts = np.asarray(pdcp.schedule()) * 1e12
    assert list(shifts[pdcp.judged_cycles()]) == pytest.approx(list(pdcp.ERRORS_PS))


def test_pdcp_clocks_start_high_and_fall_first():
    text, info = pdcp.stimulus(1.2, 183.0)
    ref, fb, period = pdcp.rises(183.0)
    for name, rises in (("vref", ref), ("vfb", fb)):
        words = next(l for l in text.splitlines() if l.startswith(name)).split("pwl(")[1].rstrip(")").split()
        times = [int(w[:-1]) * 1e-15 for w in words[0::2]]
        levels = [float(v) for v in words[1::2]]
        assert levels[:3] == [1.2, 1.2, 0.0]
        assert np.all(np.diff(times) > 0)
        ups = [(a + b) / 2 for a, b, la, lb in zip(times, times[1:], levels, levels[1:]) if la < lb]
        assert ups == pytest.approx(rises, abs=1e-15)
