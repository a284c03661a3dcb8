# ==============================================================================
# test_loop_measure.py   Loop bench measurements against known waveforms
# ==============================================================================

import math
import re

import numpy as np
import pytest

from benches import loop, spicekit

NS = 1e-9
PS = 1e-12
FS = 1e-15
MA = 1e-3

VDD     = 1.2
PERIOD  = 2 * NS                                  # 500 MHz
EDGE    = 50 * PS
STEP    = 5 * PS
CYCLES  = 60
ARM_AT  = (loop.EMPTY_CYCLES + 0.6) * PERIOD
TIME    = np.arange(0, CYCLES * PERIOD + STEP / 2, STEP)
RISES   = PERIOD / 4 + PERIOD * np.arange(CYCLES)   # pad edges, as in the bench
LAUNCH  = 30 * PS                                  # pad to line input
FIRST   = int(np.flatnonzero(RISES > ARM_AT)[0])   # first pad edge into the armed line


# ------------------------------------------------------------------------------
# Waveform builders
# ------------------------------------------------------------------------------

def square(rises, time=TIME, width=PERIOD / 2):
    """Trapezoid pulses crossing mid-swing upward at each rise time."""
    xs, ys = [time[0]], [0.0]
    for rise in rises:
        xs += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2]
        ys += [0.0, VDD, VDD, 0.0]
    xs.append(max(time[-1], xs[-1] + EDGE))
    ys.append(0.0)
    return np.interp(time, xs, ys)


def closed_run(errors=20 * PS, periods=1, passes=None, isup=None, vctrl=None):
    """Closed-loop probes with the far end periods + errors behind its pad edge."""
    launched = RISES[FIRST:]
    errors = np.broadcast_to(np.asarray(errors, float), launched.shape)
    far = launched + periods * PERIOD + errors
    return {
        "time":   TIME,
        "ref_in": square(RISES),
        "linein": square(launched + LAUNCH),
        "far":    square(far[far < TIME[-1] - PERIOD]),
        "pass":   np.full(TIME.size, VDD) if passes is None else passes,
        "isup":   np.full(TIME.size, 1 * MA) if isup is None else isup,
        "vctrl":  np.full(TIME.size, 0.6) if vctrl is None else vctrl,
    }


def window_errors(first, second):
    """Per-edge errors whose last window has the given half means."""
    errors = np.full(RISES[FIRST:].size, first)
    count = int(np.sum(RISES[FIRST:] + PERIOD + first < TIME[-1] - PERIOD))
    errors[count - loop.WINDOW_CYCLES // 2:count] = second
    return errors


# ------------------------------------------------------------------------------
# loop_figures
# ------------------------------------------------------------------------------

def test_figures_locked_late():
    figures, error = loop.loop_figures(closed_run(20 * PS), VDD, PERIOD, ARM_AT)
    assert figures["locked"] == 1
    assert figures["one_period"] == 1
    assert figures["settled"] == 1
    assert figures["periods_final"] == 1
    assert figures["spe_ps"] == pytest.approx(20, abs=1e-3)
    assert figures["spe_signed_ps"] == pytest.approx(20, abs=1e-3)
    assert figures["dj_pp_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["checker_passes"] == loop.WINDOW_CYCLES
    assert figures["checker_failed_first"] == 0
    np.testing.assert_allclose(error, 20 * PS, rtol=0, atol=FS)


def test_figures_locked_early():
    figures, _ = loop.loop_figures(closed_run(-20 * PS), VDD, PERIOD, ARM_AT)
    assert figures["locked"] == 1
    assert figures["spe_ps"] == pytest.approx(20, abs=1e-3)
    assert figures["spe_signed_ps"] == pytest.approx(-20, abs=1e-3)


def test_figures_two_periods():
    figures, error = loop.loop_figures(closed_run(20 * PS, periods=2), VDD, PERIOD, ARM_AT)
    assert figures["one_period"] == 0
    assert figures["locked"] == 0
    assert figures["periods_final"] == 2
    assert figures["spe_signed_ps"] == pytest.approx(2020, abs=1e-3)
    np.testing.assert_allclose(error, PERIOD + 20 * PS, rtol=0, atol=FS)


def test_figures_start_error_is_first_edge():
    errors = np.full(RISES[FIRST:].size, 20 * PS)
    errors[:4] = np.array([350, 200, 100, 50]) * PS
    figures, error = loop.loop_figures(closed_run(errors), VDD, PERIOD, ARM_AT)
    assert figures["start_error_ps"] == pytest.approx(350, abs=1e-3)
    assert figures["spe_signed_ps"] == pytest.approx(20, abs=1e-3)
    assert figures["locked"] == 1
    np.testing.assert_allclose(error[:5], np.array([350, 200, 100, 50, 20]) * PS, rtol=0, atol=FS)


def test_figures_jitter_peak_to_peak():
    errors = 20 * PS + np.where(np.arange(RISES[FIRST:].size) % 2, 5 * PS, -5 * PS)
    figures, _ = loop.loop_figures(closed_run(errors), VDD, PERIOD, ARM_AT)
    assert figures["dj_pp_ps"] == pytest.approx(10, abs=1e-3)
    assert figures["spe_signed_ps"] == pytest.approx(20, abs=0.5)
    assert figures["locked"] == 1


@pytest.mark.parametrize(
    "first, second, settled",
    [(20, 24, 1), (24, 20, 1), (20, 26, 0), (26, 20, 0)],
    ids=["rising-4ps", "falling-4ps", "rising-6ps", "falling-6ps"],
)
def test_figures_settled_across_window(first, second, settled):
    errors = window_errors(first * PS, second * PS)
    figures, _ = loop.loop_figures(closed_run(errors), VDD, PERIOD, ARM_AT)
    assert figures["settled"] == settled
    assert figures["locked"] == settled
    assert figures["dj_pp_ps"] == pytest.approx(abs(second - first), abs=1e-3)
    assert figures["spe_signed_ps"] == pytest.approx((first + second) / 2, abs=1e-3)


def test_figures_pass_low_in_window():
    passes = np.where((TIME > 59 * NS) & (TIME < 89 * NS), 0.0, VDD)
    figures, _ = loop.loop_figures(closed_run(passes=passes), VDD, PERIOD, ARM_AT)
    assert figures["checker_passes"] == loop.WINDOW_CYCLES // 2
    assert figures["locked"] == 0
    assert figures["one_period"] == 1


def test_figures_pass_held_low():
    figures, _ = loop.loop_figures(closed_run(passes=np.zeros(TIME.size)), VDD, PERIOD, ARM_AT)
    assert figures["checker_passes"] == 0
    assert figures["locked"] == 0


def test_figures_checker_failed_first():
    passes = np.where(TIME < ARM_AT + 10 * PERIOD, 0.0, VDD)
    figures, _ = loop.loop_figures(closed_run(passes=passes), VDD, PERIOD, ARM_AT)
    assert figures["checker_failed_first"] == 1
    assert figures["locked"] == 1


def test_figures_power():
    figures, _ = loop.loop_figures(closed_run(), VDD, PERIOD, ARM_AT)
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-9)


def test_figures_power_over_window_only():
    # The window opens at 58.5 ns, so the 5 mA before 50 ns must not count.
    isup = np.where(TIME < 50 * NS, 5 * MA, 1 * MA)
    figures, _ = loop.loop_figures(closed_run(isup=isup), VDD, PERIOD, ARM_AT)
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-9)


def test_figures_ignore_edges_before_arm():
    run = closed_run()
    early = RISES[:3] + PERIOD + 400 * PS
    run["far"] = np.maximum(run["far"], square(early))
    figures, _ = loop.loop_figures(run, VDD, PERIOD, ARM_AT)
    assert figures["start_error_ps"] == pytest.approx(20, abs=1e-3)
    assert figures["locked"] == 1


def garbled(change):
    run = closed_run()
    change(run)
    return run


@pytest.mark.parametrize(
    "run, error",
    [
        (garbled(lambda w: w.update(far=np.zeros(TIME.size))), loop.BenchError),
        (garbled(lambda w: w.update(far=square(RISES[FIRST:FIRST + 20] + PERIOD))), loop.BenchError),
        (garbled(lambda w: w.update(linein=np.zeros(TIME.size))), loop.BenchError),
        (garbled(lambda w: w.update(far=w["far"][:-1])), ValueError),
        (garbled(lambda w: w["far"].__setitem__(100, math.nan)), ValueError),
        (garbled(lambda w: w.update(ref_in=np.array([]))), ValueError),
        (garbled(lambda w: w.update(isup=np.where(TIME > 100 * NS, math.nan, MA))), ValueError),
        (garbled(lambda w: w.update(isup=w["isup"][:-1])), ValueError),
        (garbled(lambda w: w.update(**{"pass": w["pass"][:-1]})), ValueError),
        (garbled(lambda w: w.pop("isup")), KeyError),
        (garbled(lambda w: w.pop("pass")), KeyError),
    ],
    ids=["far-silent", "far-short", "line-silent", "length", "nan", "empty",
         "nan-isup", "isup-length", "pass-length", "no-isup", "no-pass"],
)
def test_figures_rejects(run, error):
    with pytest.raises(error):
        loop.loop_figures(run, VDD, PERIOD, ARM_AT)


def test_figures_rejects_nan_pass():
    run = closed_run(passes=np.full(TIME.size, math.nan))
    with pytest.raises(ValueError):
        loop.loop_figures(run, VDD, PERIOD, ARM_AT)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_figures_rejects_nan_period():
    with pytest.raises(ValueError):
        loop.loop_figures(closed_run(), VDD, math.nan, ARM_AT)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
@pytest.mark.parametrize("period", [0.0, -PERIOD], ids=["zero", "negative"])
def test_figures_rejects_non_positive_period(period):
    with pytest.raises(ValueError):
        loop.loop_figures(closed_run(), VDD, period, ARM_AT)


# ------------------------------------------------------------------------------
# first_correction
# ------------------------------------------------------------------------------

def vctrl_ramp(slope):
    return 0.6 + slope * np.clip(TIME - ARM_AT, 0, None)


@pytest.mark.parametrize("slope, sign", [(1e6, 1), (-1e6, -1), (0.0, 0)], ids=["up", "down", "flat"])
def test_first_correction_sign(slope, sign):
    run = closed_run(vctrl=vctrl_ramp(slope))
    assert loop.first_correction(run, VDD, PERIOD, ARM_AT) == sign


def test_first_correction_window_is_six_cycles():
    # a step after the six-cycle mark is not seen, one before it is
    vctrl = np.where(TIME > ARM_AT + 7 * PERIOD, 0.7, 0.6)
    assert loop.first_correction(closed_run(vctrl=vctrl), VDD, PERIOD, ARM_AT) == 0
    vctrl = np.where(TIME > ARM_AT + 5 * PERIOD, 0.5, 0.6)
    assert loop.first_correction(closed_run(vctrl=vctrl), VDD, PERIOD, ARM_AT) == -1


@pytest.mark.parametrize(
    "vctrl, time",
    [
        (np.full(TIME.size, math.nan), TIME),
        (np.full(TIME.size - 1, 0.6), TIME),
        (np.array([]), np.array([])),
    ],
    ids=["nan", "length", "empty"],
)
def test_first_correction_rejects(vctrl, time):
    with pytest.raises(ValueError):
        loop.first_correction({"time": time, "vctrl": vctrl}, VDD, PERIOD, ARM_AT)


def test_first_correction_needs_vctrl():
    with pytest.raises(KeyError):
        loop.first_correction({"time": TIME}, VDD, PERIOD, ARM_AT)


def test_first_correction_rejects_short_record():
    short = TIME < ARM_AT / 2
    run = {"time": TIME[short], "vctrl": vctrl_ramp(1e6)[short]}
    with pytest.raises(ValueError):
        loop.first_correction(run, VDD, PERIOD, ARM_AT)


# ------------------------------------------------------------------------------
# forward_delays
# ------------------------------------------------------------------------------

def forward_run(delay, count=12):
    rref = RISES[:count]
    return {
        "time":   TIME,
        "rref":   square(rref),
        "linein": square(rref[2:] + LAUNCH),
        "rfb":    square(rref[2:] + delay),
    }


@pytest.mark.parametrize("delay", [1.3 * NS, 2.7 * NS], ids=["inside-period", "beyond-period"])
def test_forward_delays(delay):
    launch, found = loop.forward_delays(forward_run(delay), VDD, PERIOD)
    np.testing.assert_allclose(launch, RISES[2:12], rtol=0, atol=FS)
    np.testing.assert_allclose(found, delay, rtol=0, atol=FS)


def test_forward_delays_shorter_arrival_list():
    run = forward_run(1.3 * NS)
    run["rfb"] = square(RISES[2:8] + 1.3 * NS)
    launch, found = loop.forward_delays(run, VDD, PERIOD)
    assert launch.size == found.size == 6
    np.testing.assert_allclose(found, 1.3 * NS, rtol=0, atol=FS)


def test_forward_delays_rejects_line_without_launch():
    run = forward_run(1.3 * NS)
    run["linein"] = square(RISES[2:12] + 1.2 * NS)
    with pytest.raises(loop.BenchError):
        loop.forward_delays(run, VDD, PERIOD)


@pytest.mark.parametrize(
    "change, error",
    [
        (lambda w: w.update(linein=np.zeros(TIME.size)), loop.BenchError),
        (lambda w: w.update(rfb=np.zeros(TIME.size)), loop.BenchError),
        (lambda w: w.update(rfb=square(RISES[2:12] - 100 * PS)), ValueError),
        (lambda w: w["rfb"].__setitem__(10, math.nan), ValueError),
        (lambda w: w.update(rref=w["rref"][:-1]), ValueError),
        (lambda w: w.update(time=np.array([]), rref=np.array([]),
                            linein=np.array([]), rfb=np.array([])), ValueError),
        (lambda w: w.pop("rfb"), KeyError),
    ],
    ids=["line-silent", "fb-silent", "fb-before-launch", "nan", "length", "empty", "no-rfb"],
)
def test_forward_delays_rejects(change, error):
    run = forward_run(1.3 * NS)
    change(run)
    with pytest.raises(error):
        loop.forward_delays(run, VDD, PERIOD)


# ------------------------------------------------------------------------------
# refine
# ------------------------------------------------------------------------------

def test_refine_follows_one_over_delay():
    # delay = 1 / (k * (v - 0.1)), so 1/D is linear and the fine curve exact
    points = np.array([0.3, 0.5, 0.7, 0.9])
    delays = 1 / (2e9 * (points - 0.1))
    fine, curve = loop.refine(points, delays)
    assert fine[0] == pytest.approx(0.3, abs=1e-12)
    assert fine[-1] == pytest.approx(0.9, abs=1e-9)
    assert np.all(np.diff(fine) == pytest.approx(0.005, abs=1e-12))
    np.testing.assert_allclose(curve, 1 / (2e9 * (fine - 0.1)), rtol=1e-12)


def test_refine_midpoint_is_not_linear_in_delay():
    fine, curve = loop.refine(np.array([0.3, 0.5]), np.array([2.0, 1.0]) * NS, step=0.1)
    np.testing.assert_allclose(fine, [0.3, 0.4, 0.5], atol=1e-12)
    np.testing.assert_allclose(curve, np.array([2.0, 4 / 3, 1.0]) * NS, rtol=1e-12)


@pytest.mark.parametrize(
    "points, delays",
    [
        (np.array([]), np.array([])),
        (np.array([0.3, 0.5, 0.7]), np.array([2.0, 1.5]) * NS),
    ],
    ids=["empty", "length"],
)
def test_refine_rejects(points, delays):
    with pytest.raises((ValueError, IndexError)):
        loop.refine(points, delays)


def test_refine_rejects_nan():
    with pytest.raises(ValueError):
        loop.refine(np.array([0.3, 0.5, 0.7]), np.array([2.0, math.nan, 1.0]) * NS)


def test_refine_rejects_descending_points():
    with pytest.raises(ValueError):
        loop.refine(np.array([0.9, 0.7, 0.5]), np.array([1.0, 1.5, 2.0]) * NS)


# ------------------------------------------------------------------------------
# cycles_needed
# ------------------------------------------------------------------------------

def test_cycles_needed():
    assert loop.cycles_needed(500) == 6 + 125 + 32
    assert loop.cycles_needed(500, rearm=True) == 6 + 16 + 150 + 32
    assert loop.cycles_needed(250) == 6 + 63 + 32


def test_cycles_needed_rounds_settling_up():
    assert loop.cycles_needed(501) == 6 + 126 + 32
    assert loop.cycles_needed(100.1) == 6 + 26 + 32


def test_cycles_needed_covers_settling_and_window():
    for fref_mhz in (200, 333, 500, 800):
        period_ns = 1e3 / fref_mhz
        before = loop.EMPTY_CYCLES + 0.6
        after = loop.cycles_needed(fref_mhz) - before
        assert after * period_ns >= loop.SETTLE_NS + loop.WINDOW_CYCLES * period_ns


def test_cycles_needed_rejects_nan():
    with pytest.raises(ValueError):
        loop.cycles_needed(math.nan)


@pytest.mark.parametrize("fref_mhz", [0, -500])
def test_cycles_needed_rejects_non_positive(fref_mhz):
    with pytest.raises(ValueError):
        loop.cycles_needed(fref_mhz)


# ------------------------------------------------------------------------------
# open_loop table, runner replaced by written waveforms
# ------------------------------------------------------------------------------

POINTS   = np.array([0.3, 0.5, 0.7, 0.9])
OPEN_DT  = 10 * PS
RX_DELAY = 20 * PS


def open_delay(band, vctrl):
    return (1.0 + 0.4 * band + (0.9 - vctrl)) * NS


def open_waves(band, delay=open_delay, point=None, thin=None, stop=None, period=PERIOD):
    """Receiver and line edges of one band's open-loop schedule, thinned at one point."""
    empty, settle = loop.OPEN_EMPTY, loop.OPEN_SETTLE
    order = loop.open_order(POINTS, band)
    stop = stop or period * (0.6 + (empty + settle) * len(order))
    time = np.arange(0, stop + OPEN_DT / 2, OPEN_DT)
    rref = period / 4 + period * np.arange(int(stop / period)) + RX_DELAY

    launches, arrivals = [], []
    for i, v in enumerate(order):
        t_on = period * (0.6 + (empty + settle) * i + empty)
        edges = rref[(rref > t_on) & (rref < t_on + settle * period)]
        launches += list(edges + LAUNCH)
        arrive = edges + delay(band, v)
        if (band, v) == point:
            arrive = thin(arrive)
        arrivals += list(arrive)
    columns = [square(rref, time), square(launches, time), square(arrivals, time)]
    return time, columns


def fake_run(columns_written=3, seen=None, **options):
    def run(deck, folder, name):
        assert "wrdata open.txt" in deck
        band = int(re.search(r"^\.param band = (\d)", deck, re.M).group(1))
        stop = float(re.search(r"^\.param t_stop = (\S+)", deck, re.M).group(1))
        period = float(re.search(r"^\.param period = (\S+)", deck, re.M).group(1))
        if seen is not None:
            seen[band] = period
        time, columns = open_waves(band, stop=stop, period=period, **options)
        folder.mkdir(parents=True, exist_ok=True)
        data = np.column_stack([time] + columns[:columns_written])
        names = ["time", "rref", "linein", "rfb"][:columns_written + 1]
        np.savetxt(folder / f"{name}.txt", data, header=" ".join(names), comments="")
        return ""
    return run


def test_open_order_walks_each_band_one_step_at_a_time():
    assert loop.open_order(POINTS, 0) == list(POINTS[::-1])
    assert loop.open_order(POINTS, 1) == list(POINTS)


def test_open_loop_table(tmp_path, monkeypatch):
    monkeypatch.setattr(spicekit, "run", fake_run())
    table = loop.open_loop("", "", VDD, PERIOD, tmp_path / "open", POINTS)
    assert sorted(table) == [0, 1, 2, 3]
    for band in range(4):
        want = [open_delay(band, v) for v in POINTS]
        np.testing.assert_allclose(table[band], want, rtol=0, atol=FS)


def test_open_loop_clocks_each_band_at_its_own_period(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(spicekit, "run", fake_run(seen=seen))
    periods = [NS / 0.6, NS / 0.6, 2.5 * NS, 2.5 * NS]
    table = loop.open_loop("", "", VDD, periods, tmp_path / "open", POINTS)
    assert [seen[band] for band in range(4)] == pytest.approx(periods, rel=1e-6)
    for band in range(4):
        np.testing.assert_allclose(table[band], [open_delay(band, v) for v in POINTS],
                                   rtol=0, atol=FS)


def test_table_periods_put_each_range_end_at_its_frequency():
    periods = loop.table_periods()
    assert periods[0] == pytest.approx(1e-6 / 600.0)
    assert periods[3] == pytest.approx(1e-6 / 400.0)


@pytest.mark.parametrize("period", [[2 * NS] * 3, [2 * NS, 2 * NS, -2 * NS, 2 * NS],
                                    [2 * NS, math.nan, 2 * NS, 2 * NS], 0.0])
def test_open_loop_garbled_periods_fail(tmp_path, monkeypatch, period):
    monkeypatch.setattr(spicekit, "run", fake_run())
    with pytest.raises(ValueError):
        loop.open_loop("", "", VDD, period, tmp_path / "open", POINTS)


def test_open_loop_marks_swallowed_pulses(tmp_path, monkeypatch):
    monkeypatch.setattr(spicekit, "run", fake_run(point=(2, 0.5), thin=lambda a: a[::2]))
    table = loop.open_loop("", "", VDD, PERIOD, tmp_path / "open", POINTS)
    assert math.isnan(table[2][1])
    np.testing.assert_allclose(np.delete(table[2], 1), [open_delay(2, v) for v in (0.3, 0.7, 0.9)],
                               rtol=0, atol=FS)


def test_open_loop_marks_lost_first_pulse(tmp_path, monkeypatch):
    monkeypatch.setattr(spicekit, "run", fake_run(point=(2, 0.5), thin=lambda a: a[1:]))
    table = loop.open_loop("", "", VDD, PERIOD, tmp_path / "open", POINTS)
    assert math.isnan(table[2][1])


def test_open_loop_last_point_slow_line(tmp_path, monkeypatch):
    # 3.0 to 3.6 ns in band 3, below the 2 period reach of the arrival window
    def slow(band, vctrl):
        return (1.8 + 0.4 * band + (0.9 - vctrl)) * NS

    monkeypatch.setattr(spicekit, "run", fake_run(delay=slow))
    table = loop.open_loop("", "", VDD, PERIOD, tmp_path / "open", POINTS)
    np.testing.assert_allclose(table[3], [slow(3, v) for v in POINTS], rtol=0, atol=FS)


def test_open_loop_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(spicekit, "run", lambda deck, folder, name: "")
    with pytest.raises(spicekit.SimulationError):
        loop.open_loop("", "", VDD, PERIOD, tmp_path / "open", POINTS)


def test_open_loop_missing_column(tmp_path, monkeypatch):
    monkeypatch.setattr(spicekit, "run", fake_run(columns_written=2))
    with pytest.raises(spicekit.SimulationError):
        loop.open_loop("", "", VDD, PERIOD, tmp_path / "open", POINTS)


# ------------------------------------------------------------------------------
# band_table
# ------------------------------------------------------------------------------

def test_band_table_drops_bands_short_of_points(tmp_path, monkeypatch):
    seen = {}

    def fake_open_loop(header, cells, vdd, period, folder, points):
        seen["points"] = points
        falling = np.linspace(2.0, 1.1, len(points)) * NS
        one_lost = falling.copy()
        one_lost[0] = math.nan
        last_only = np.full(len(points), math.nan)
        last_only[-1] = 1.8 * NS
        return {0: falling, 1: one_lost, 2: last_only, 3: np.full(len(points), math.nan)}

    monkeypatch.setattr(loop, "open_loop", fake_open_loop)
    curves = loop.band_table("", "", VDD, PERIOD, tmp_path)
    points = seen["points"]
    assert sorted(curves) == [0, 1]
    vctrl, delay = curves[1]
    assert vctrl[0] == pytest.approx(points[1], abs=1e-12)
    assert delay[0] == pytest.approx(np.linspace(2.0, 1.1, len(points))[1] * NS, rel=1e-12)
    assert delay[-1] == pytest.approx(1.1 * NS, rel=1e-12)
    assert np.all(np.isfinite(curves[0][1]))


def test_band_table_rejects_empty_table(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "open_loop", lambda *args: {b: np.full(len(args[-1]), math.nan) for b in range(4)})
    with pytest.raises(loop.BenchError):
        loop.band_table("", "", VDD, PERIOD, tmp_path)


# ------------------------------------------------------------------------------
# choose_preset
# ------------------------------------------------------------------------------

def line_curve(d_top, d_bottom, vdd=VDD):
    """1/D linear in vctrl from 0.30 V (d_bottom) to vdd - 0.30 V (d_top)."""
    vctrl = np.linspace(0.30, vdd - 0.30, 121)
    inverse = np.interp(vctrl, [0.30, vdd - 0.30], [1 / d_bottom, 1 / d_top])
    return vctrl, 1 / inverse


def test_choose_preset_prefers_a_start_inside_the_window():
    # band 0 has more margin but can start 350 ps late only below 0.35 V
    wide = line_curve(1.0 * NS, 2.4 * NS)
    narrow = line_curve(1.6 * NS, 3.2 * NS)
    for order in ((0, 1), (1, 0)):
        curves = {band: (wide if band == 0 else narrow) for band in order}
        band, vctrl = loop.choose_preset(curves, PERIOD, 350e-12, VDD)
        assert band == 1
        assert loop.WINDOW_V <= vctrl <= VDD - loop.WINDOW_V


def test_choose_preset_takes_the_larger_margin_inside():
    tight = line_curve(1.85 * NS, 2.9 * NS)
    roomy = line_curve(1.3 * NS, 3.3 * NS)
    for order in ((0, 1), (1, 0)):
        curves = {band: (tight if band == 0 else roomy) for band in order}
        band, _ = loop.choose_preset(curves, PERIOD, 350e-12, VDD)
        assert band == 1


def test_choose_preset_falls_back_outside_the_window():
    only = line_curve(1.0 * NS, 2.36 * NS)
    band, vctrl = loop.choose_preset({2: only}, PERIOD, 350e-12, VDD)
    assert band == 2
    assert vctrl < loop.WINDOW_V


def test_choose_preset_without_a_band_fails():
    short = line_curve(1.0 * NS, 1.5 * NS)
    with pytest.raises(loop.BenchError):
        loop.choose_preset({0: short, 1: short}, PERIOD, 350e-12, VDD)


# ------------------------------------------------------------------------------
# first_comparison
# ------------------------------------------------------------------------------

def pulses(starts, widths):
    """A 0/VDD train of pulses with 10 ps edges on TIME."""
    wave = np.zeros(TIME.size)
    for start, width in zip(starts, widths):
        wave += np.interp(TIME, [start - 10e-12, start, start + width, start + width + 10e-12],
                          [0, VDD, VDD, 0], left=0, right=0)
    return np.clip(wave, 0, VDD)


@pytest.mark.parametrize("up_width, dn_width, sign", [(600e-12, 100e-12, 1), (100e-12, 600e-12, -1)],
                         ids=["late-line", "early-line"])
def test_first_comparison_sign(up_width, dn_width, sign):
    first = ARM_AT + 1.5 * PERIOD
    lead = first if up_width > dn_width else first + dn_width - up_width
    run = {"time": TIME,
           "up": pulses([first if sign > 0 else lead, first + PERIOD], [up_width, 100e-12]),
           "dn": pulses([first + up_width - dn_width if sign > 0 else first, first + PERIOD],
                        [dn_width, 100e-12])}
    assert loop.first_comparison(run, VDD, ARM_AT) == sign


def test_first_comparison_ignores_pulses_before_arming():
    before = ARM_AT - PERIOD
    first = ARM_AT + 1.5 * PERIOD
    run = {"time": TIME,
           "up": pulses([before, first], [900e-12, 100e-12]),
           "dn": pulses([before + 800e-12, first - 500e-12], [100e-12, 600e-12])}
    assert loop.first_comparison(run, VDD, ARM_AT) == -1


def test_first_comparison_without_pulses_fails():
    run = {"time": TIME, "up": np.zeros(TIME.size), "dn": np.zeros(TIME.size)}
    with pytest.raises(loop.BenchError):
        loop.first_comparison(run, VDD, ARM_AT)


# ------------------------------------------------------------------------------
# Loop under dll_ctrl
# ------------------------------------------------------------------------------

def forced_curves():
    v = np.round(np.linspace(0.35, 0.85, 11), 3)
    # band b: 1/D = (0.3 + v) GHz / 1.2^b
    return {b: (v, 1.2 ** b / ((0.3e9 + 1e9 * v))) for b in range(4)}


def test_forced_band_farthest_from_v_mid():
    curves = forced_curves()
    period = 1.6e-9
    band, error = loop.choose_forced_band(curves, period, 1.2)
    # bands 1 to 3 cover 1.6 ns; at v_mid they give 1.333, 1.6 and 1.92 ns
    assert band == 3
    assert error == pytest.approx(1.728 / 0.9e9 - period, rel=1e-6)
    # 1.2 ns: bands 0 and 1 only; band 1 at v_mid is 133 ps late, band 0 89 ps early
    band, error = loop.choose_forced_band(curves, 1.2e-9, 1.2)
    assert band == 1
    assert error == pytest.approx(1.2 / 0.9e9 - 1.2e-9, rel=1e-6)


def test_forced_band_skips_bands_that_miss_the_period():
    curves = forced_curves()
    # only band 3 reaches 2.6 ns (1.728 / 0.65 GHz = 2.66 ns at the bottom)
    band, error = loop.choose_forced_band(curves, 2.6e-9, 1.2)
    assert band == 3
    assert error == pytest.approx(1.728 / 0.9e9 - 2.6e-9, rel=1e-6)
    with pytest.raises(loop.BenchError):
        loop.choose_forced_band(curves, 5e-9, 1.2)


def test_reach_window_extends_along_one_over_d():
    # 1/D = (0.3 + v) GHz, so the extended ends are known exactly
    v = np.array([0.41, 0.52, 0.63, 0.74])
    points, delays = loop.reach_window(v, 1 / (0.3e9 + 1e9 * v), 0.35, 0.85)
    assert points == pytest.approx([0.35, 0.41, 0.52, 0.63, 0.74, 0.85])
    assert delays == pytest.approx(1 / (0.3e9 + 1e9 * points), rel=1e-9)
    assert delays[0] > delays[1] and delays[-1] < delays[-2]


def test_reach_window_leaves_a_full_table_alone():
    v = np.array([0.3, 0.6, 0.9])
    d = np.array([2.4, 1.9, 1.6]) * NS
    points, delays = loop.reach_window(v, d, 0.35, 0.85)
    assert np.array_equal(points, v) and np.array_equal(delays, d)


@pytest.mark.parametrize("v, d", [
    ([0.41], [2.2e-9]),
    ([0.41, 0.52], [2.2e-9, math.nan]),
    ([0.52, 0.41], [1.7e-9, 2.2e-9]),
    ([0.41, 0.52], [2.2e-9, -1.7e-9]),
    ([0.70, 0.80], [1.0e-9, 0.5e-9]),
], ids=["one-point", "nan", "falling-vctrl", "negative", "no-positive-end"])
def test_reach_window_rejects(v, d):
    with pytest.raises(ValueError):
        loop.reach_window(v, d, 0.35, 0.85)


@pytest.mark.parametrize("corner, fref_mhz, band", [("tt", 500, 0), ("ss", 500, 2), ("ff", 500, 0),
                                                    ("ss", 600, 0), ("ff", 400, 2)])
def test_forced_band_on_committed_tables(corner, fref_mhz, band):
    # the bands that the transistor tables at the window ends and v_mid chose
    vdd = spicekit.CORNERS[corner]["vdd"]
    chosen, error = loop.choose_forced_band(loop.committed_curves(corner), 1e-6 / fref_mhz, vdd)
    assert chosen == band
    assert abs(error) > 150 * PS


def test_committed_curves_without_tables():
    with pytest.raises(loop.BenchError):
        loop.committed_curves("nokit")


# ------------------------------------------------------------------------------
# Band runs
# ------------------------------------------------------------------------------

def test_covering_bands_lock_points():
    # 1.6 ns: 1/D = (0.3 + v) GHz / 1.2^b gives v = 1.2^b / 1.6 - 0.3
    found = loop.covering_bands(forced_curves(), 1.6e-9, 1.2)
    assert sorted(found) == [1, 2, 3]
    for band, v in found.items():
        assert v == pytest.approx(1.2 ** band / 1.6 - 0.3, abs=1e-9)


def test_covering_bands_stop_at_the_window():
    # band 0 would lock at 0.325 V, below the window's 0.35 V
    found = loop.covering_bands(forced_curves(), 1.6129e-9, 1.2)
    assert 0 not in found and sorted(found) == [1, 2, 3]
    assert loop.covering_bands(forced_curves(), 5e-9, 1.2) == {}


def test_covering_bands_rejects_a_rising_delay():
    v = np.array([0.4, 0.6, 0.8])
    with pytest.raises(ValueError):
        loop.covering_bands({0: (v, np.array([1.5, 1.7, 1.9]) * NS)}, 1.6e-9, 1.2)
    with pytest.raises(ValueError):
        loop.covering_bands({0: (v, np.array([1.9, math.nan, 1.5]) * NS)}, 1.6e-9, 1.2)


class GainModel:
    """Stand-in for dll_model.Loop with a fixed cycle gain."""
    def __init__(self, gain):
        self.value = gain


def test_band_cycles_from_the_time_constant(monkeypatch):
    monkeypatch.setattr(loop.dll_model, "cycle_gain", lambda model, band, v: model.value)
    # gain 0.05: time constant 19.5 cycles, five of them 98 cycles
    tau = -1 / math.log(0.95)
    expected = loop.EMPTY_CYCLES + math.ceil(loop.BAND_TAU * tau) + loop.WINDOW_CYCLES + 2
    assert loop.band_cycles(GainModel(0.05), 1, 0.6, PERIOD) == expected
    # a fast loop still settles for BAND_SETTLE_MIN cycles
    assert loop.band_cycles(GainModel(0.5), 1, 0.6, PERIOD) == (
        loop.EMPTY_CYCLES + loop.BAND_SETTLE_MIN + loop.WINDOW_CYCLES + 2)
    for bad in (0.0, -0.1, 1.0, math.nan):
        with pytest.raises(ValueError):
            loop.band_cycles(GainModel(bad), 1, 0.6, PERIOD)


def test_window_drift_known_answer():
    error = np.r_[np.zeros(10), np.full(15, 3 * PS), np.full(15, 5 * PS)]
    assert loop.window_drift(error) == pytest.approx(2 * PS, rel=1e-9)
    assert loop.window_drift(error[::-1][:-10]) == pytest.approx(2 * PS, rel=1e-9)


def test_window_drift_rejects_short_or_garbled_records():
    with pytest.raises(ValueError):
        loop.window_drift(np.zeros(loop.WINDOW_CYCLES - 1))
    with pytest.raises(ValueError):
        loop.window_drift(np.r_[np.zeros(loop.WINDOW_CYCLES - 1), math.nan])


def test_settled_vctrl_over_the_final_window():
    # 0.5 V until the window opens, then 0.7 V
    run = closed_run(20 * PS)
    window_start = RISES[-loop.WINDOW_CYCLES - 1]
    run["vctrl"] = np.where(TIME < window_start, 0.5, 0.7)
    assert loop.settled_vctrl(run, VDD) == pytest.approx(0.7, abs=1e-3)


def test_settled_vctrl_rejects_garbled_or_short_records():
    run = closed_run(20 * PS)
    run["vctrl"] = np.full(TIME.size, math.nan)
    with pytest.raises(ValueError):
        loop.settled_vctrl(run, VDD)
    short = {name: value[:int(5 * PERIOD / STEP)] for name, value in closed_run(20 * PS).items()}
    with pytest.raises(loop.BenchError):
        loop.settled_vctrl(short, VDD)


def test_worst_error_in_both_orders():
    first = {"spe_ps": 4.0, "spe_band1_ps": -21.0, "spe_band2_ps": 9.0, "spe_bands_ps": 21.0}
    second = {"spe_ps": 4.0, "spe_band2_ps": 9.0, "spe_band1_ps": -21.0, "spe_bands_ps": 21.0}
    assert loop.worst_error(first) == 21.0 and loop.worst_error(second) == 21.0
    assert loop.worst_error({"spe_ps": 30.0, "spe_band0_ps": -2.0}) == 30.0
    assert loop.worst_error({"spe_ps": 3.0}) == 3.0


def test_worst_error_rejects_a_garbled_figure():
    with pytest.raises(ValueError):
        loop.worst_error({"spe_ps": 3.0, "spe_band1_ps": math.nan})
    with pytest.raises(KeyError):
        loop.worst_error({"spe_band1_ps": 3.0})


class Captured(Exception):
    pass


def capture_deck(monkeypatch):
    decks = []

    def fake_run(deck, folder, name="bench", timeout=1800):
        decks.append(deck)
        raise Captured

    monkeypatch.setattr(loop.spicekit, "run", fake_run)
    monkeypatch.setattr(loop, "logic_build", lambda folder: None)
    return decks


def saved_and_written(deck):
    saved = re.findall(r"^\.save (.+)$", deck, re.M)
    written = re.findall(r"^wrdata \S+ (.+)$", deck, re.M)
    assert len(saved) == 1 and len(written) == 1
    return saved[0].split(), written[0].split()


def test_logic_run_keeps_only_the_written_vectors(monkeypatch, tmp_path):
    decks = capture_deck(monkeypatch)
    with pytest.raises(Captured):
        loop.closed_loop_logic("* header", "* cells", 1.2, 1.2, 500.0, 0, 10, tmp_path)
    saved, written = saved_and_written(decks[0])
    assert saved == written and "v(arm)" in saved
    assert re.search(r"^set xtrtol=3$", decks[0], re.M)
    assert decks[0].index("set xtrtol=3") < decks[0].index("tran ")


def test_direct_run_keeps_only_the_written_vectors(monkeypatch, tmp_path):
    decks = capture_deck(monkeypatch)
    with pytest.raises(Captured):
        loop.direct_run("* header", "* cells", 1.2, tmp_path, "loop", "* pins\n", 0, 0.6,
                        PERIOD, 50, 10 * PERIOD)
    saved, written = saved_and_written(decks[0])
    assert saved == written and "i(vmeas)" in saved


def test_logic_flags_read_at_the_end():
    w = {"time": np.array([0.0, 1e-9, 2e-9]), "lock": np.array([0.0, 1.2, 1.2]),
         "cal_fail": np.array([1.2, 0.0, 0.0])}
    assert loop.logic_flags(w, 1.2) == (1, 0)
    w["lock"] = np.array([1.2, 1.2, 0.1])
    assert loop.logic_flags(w, 1.2) == (0, 0)
    with pytest.raises(ValueError):
        loop.logic_flags({"time": np.array([]), "lock": np.array([]), "cal_fail": np.array([])}, 1.2)


def test_logic_deck_settings_follow_the_marker():
    text = loop.logic_deck("* header", "* cells", 1.2, 1.2, 500.0, {"band_code": 2, "cycles": 10})
    assert text.splitlines()[0].startswith("Closed deskew loop")
    body = text[text.index("* end of settings"):]
    assert ".param band_code = 2" in body and ".param cycles = 10" in body
    assert text.index(".param band_code = 0") < text.index(".param band_code = 2")


# ------------------------------------------------------------------------------
# Band on the line's pins
# ------------------------------------------------------------------------------

def band_waves(b0, b1):
    t = np.linspace(0, 10 * NS, 101)
    return {"time": t, "band0": np.where(t > 2 * NS, b0, 0.0), "band1": np.where(t > 2 * NS, b1, 0.0)}


def test_band_at_reads_both_bits_in_order():
    assert loop.band_at(band_waves(1.2, 0.0), 1.2, 5 * NS) == 1
    assert loop.band_at(band_waves(0.0, 1.2), 1.2, 5 * NS) == 2
    assert loop.band_at(band_waves(1.2, 1.2), 1.2, 5 * NS) == 3
    assert loop.band_at(band_waves(1.2, 1.2), 1.2, 1 * NS) == 0


def test_band_at_rejects_a_pin_between_levels_and_a_short_record():
    with pytest.raises(loop.BenchError):
        loop.band_at(band_waves(0.6, 0.0), 1.2, 5 * NS)
    with pytest.raises(ValueError):
        loop.band_at(band_waves(1.2, 0.0), 1.2, 20 * NS)


# ------------------------------------------------------------------------------
# Search mode
# ------------------------------------------------------------------------------

@pytest.mark.parametrize(
    "fref_mhz, mode, chosen",
    [(500, None, "forced"), (500.2, None, "forced"), (600, None, "search"), (400, None, "search"),
     (501, None, "search"), (600, "forced", "forced"), (500, "search", "search")],
    ids=["nominal", "nominal-rounded", "fast-end", "slow-end", "one-mhz-off", "forced-at-600",
         "search-at-500"],
)
def test_choose_mode(fref_mhz, mode, chosen):
    assert loop.choose_mode(fref_mhz, mode) == chosen


@pytest.mark.parametrize("fref_mhz, mode", [(math.nan, None), (0, None), (-500, None), (500, "serach")],
                         ids=["nan", "zero", "negative", "misspelt"])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_choose_mode_rejects(fref_mhz, mode):
    with pytest.raises(ValueError):
        loop.choose_mode(fref_mhz, mode)


def test_logic_level_reads_both_levels():
    w = {"time": TIME, "top": pulses([20 * NS], [10 * NS])}
    assert loop.logic_level(w, "top", 25 * NS, VDD) == 1
    assert loop.logic_level(w, "top", 15 * NS, VDD) == 0


@pytest.mark.parametrize("value, error", [(VDD / 2, loop.BenchError), (math.nan, ValueError)],
                         ids=["between-levels", "nan"])
def test_logic_level_rejects(value, error):
    w = {"time": TIME, "top": np.full(TIME.size, value)}
    with pytest.raises(error):
        loop.logic_level(w, "top", 25 * NS, VDD)


def search_run(arms, pump_on=None, releases=(4 * NS,), locks=()):
    """Logic pins: arm pulses (start, width), cp_en high from pump_on, rst_n and lock rises."""
    def steps(rises):
        wave = np.zeros(TIME.size)
        for rise in rises:
            wave = np.maximum(wave, np.interp(TIME, [rise - 10 * PS, rise], [0, VDD], left=0, right=VDD))
        return wave
    cp_en = steps([pump_on]) if pump_on is not None else np.zeros(TIME.size)
    return {"time": TIME, "arm": pulses([a for a, _ in arms], [w for _, w in arms]),
            "cp_en": cp_en, "rst_n": steps(releases), "lock": steps(locks)}


TEST_ARMS = [(20 * NS, 10 * NS), (40 * NS, 10 * NS), (60 * NS, 10 * NS)]


def test_search_tests_counts_arming_with_the_pump_off():
    # three tests, then the pump comes on and the acquisition arms at 90 ns
    run = search_run(TEST_ARMS + [(90 * NS, 20 * NS)], pump_on=80 * NS)
    found = loop.search_tests(run, VDD)
    np.testing.assert_allclose(found, [19.995 * NS, 39.995 * NS, 59.995 * NS], rtol=0, atol=FS)


def test_search_tests_without_acquisition():
    run = search_run(TEST_ARMS[:2])
    assert len(loop.search_tests(run, VDD)) == 2


def test_search_tests_none_when_forced():
    run = search_run([(90 * NS, 20 * NS)], pump_on=80 * NS)
    assert loop.search_tests(run, VDD) == []


@pytest.mark.parametrize(
    "change, error",
    [
        (lambda w: w.update(cp_en=np.full(TIME.size, VDD / 2)), loop.BenchError),
        (lambda w: w["arm"].__setitem__(100, math.nan), ValueError),
        (lambda w: w["cp_en"].__setitem__(100, math.nan), ValueError),
        (lambda w: w.update(cp_en=w["cp_en"][:-1]), ValueError),
        (lambda w: w.pop("cp_en"), KeyError),
    ],
    ids=["pump-between-levels", "nan-arm", "nan-pump", "pump-length", "no-pump"],
)
def test_search_tests_rejects(change, error):
    run = search_run(TEST_ARMS)
    change(run)
    with pytest.raises(error):
        loop.search_tests(run, VDD)


def test_lock_time_from_reset_release():
    run = search_run([], releases=[4 * NS], locks=[100 * NS])
    assert loop.lock_time(run, VDD) == pytest.approx(96 * NS, abs=FS)


def test_lock_time_takes_the_first_lock():
    run = search_run([], releases=[4 * NS], locks=[50 * NS])
    run["lock"] = np.where((TIME > 60 * NS) & (TIME < 70 * NS), 0.0, run["lock"])
    assert loop.lock_time(run, VDD) == pytest.approx(46 * NS, abs=FS)


def test_lock_time_never_locked():
    assert loop.lock_time(search_run([], releases=[4 * NS]), VDD) is None


@pytest.mark.parametrize(
    "change, error",
    [
        (lambda w: w.update(rst_n=np.zeros(TIME.size)), loop.BenchError),
        (lambda w: w.update(rst_n=pulses([4 * NS, 30 * NS], [10 * NS, 90 * NS])), loop.BenchError),
        (lambda w: w.update(lock=pulses([2 * NS, 100 * NS], [1 * NS, 10 * NS])), loop.BenchError),
        (lambda w: w["lock"].__setitem__(100, math.nan), ValueError),
        (lambda w: w.update(rst_n=w["rst_n"][:-1]), ValueError),
        (lambda w: w.pop("rst_n"), KeyError),
    ],
    ids=["never-released", "released-twice", "lock-in-reset", "nan-lock", "reset-length", "no-reset"],
)
def test_lock_time_rejects(change, error):
    run = search_run([], releases=[4 * NS], locks=[100 * NS])
    change(run)
    with pytest.raises(error):
        loop.lock_time(run, VDD)


def comparison_run(errors, early, top):
    """Two tests armed at 20 and 60 ns, each launching pad edges into the line."""
    arms = [(20 * NS, 16 * NS), (60 * NS, 16 * NS)]
    launched, arrived = [], []
    for (at, width), error in zip(arms, errors):
        pads = RISES[(RISES > at) & (RISES < at + width)]
        launched += list(pads + LAUNCH)
        arrived += list(pads + PERIOD + error)
    early_pin = pulses([at for at, _ in arms], [w if e else 0 for (_, w), e in zip(arms, early)])
    top_pin = pulses([at - 5 * NS for at, _ in arms],
                     [w + 5 * NS if t else 0 for (_, w), t in zip(arms, top)])
    return {"time": TIME, "ref_in": square(RISES), "linein": square(launched), "far": square(arrived),
            "arm": pulses([a for a, _ in arms], [w for _, w in arms]), "early": early_pin,
            "top": top_pin, "vctrl": np.where(TIME < 50 * NS, 0.57, 0.99)}


@pytest.mark.parametrize(
    "errors, early, top",
    [((264 * PS, -120 * PS), (0, 1), (0, 1)), ((-120 * PS, 264 * PS), (1, 0), (1, 0))],
    ids=["late-then-early", "early-then-late"],
)
def test_search_comparisons(errors, early, top):
    run = comparison_run(errors, early, top)
    found = loop.search_comparisons(run, VDD, VDD, PERIOD, [20 * NS, 60 * NS])
    assert [f["error"] for f in found] == pytest.approx(list(errors), abs=FS)
    assert [f["early"] for f in found] == list(early)
    assert [f["top"] for f in found] == list(top)
    assert [f["vctrl"] for f in found] == pytest.approx([0.57, 0.99])


@pytest.mark.parametrize(
    "change, error",
    [
        (lambda w: w.update(far=np.zeros(TIME.size)), loop.BenchError),
        (lambda w: w.update(linein=np.zeros(TIME.size)), loop.BenchError),
        (lambda w: w.update(early=np.full(TIME.size, VDD / 2)), loop.BenchError),
        (lambda w: w["far"].__setitem__(100, math.nan), ValueError),
        (lambda w: w.pop("top"), KeyError),
    ],
    ids=["far-silent", "line-silent", "early-between-levels", "nan-far", "no-top"],
)
def test_search_comparisons_rejects(change, error):
    run = comparison_run((264 * PS, -120 * PS), (0, 1), (0, 1))
    change(run)
    with pytest.raises(error):
        loop.search_comparisons(run, VDD, VDD, PERIOD, [20 * NS, 60 * NS])


WAITS = {"BIAS_WAIT": 6, "EMPTY_WAIT": 6, "PUMP_WAIT": 3, "READ_WAIT": 5}


def test_search_cycles():
    # reset, synchroniser and bias wait, tests of 11 clk_div, drain and pump, settling, window
    assert loop.search_cycles(2, 150, WAITS) == 2 + (2 + 6 + 2 * 11 + 7) * 4 + 150 + 32
    assert loop.search_cycles(4, 66, WAITS) == 2 + (2 + 6 + 4 * 11 + 7) * 4 + 66 + 32


def test_search_cycles_read_the_logic_waits():
    waits = loop.dll_model.logic_waits()
    assert {name: waits[name] for name in WAITS} == WAITS


@pytest.mark.parametrize("fref_mhz, tests, armed_ns", [(600, 2, 246.3), (400, 4, 588.6)],
                         ids=["fast-end", "slow-end"])
def test_search_cycles_arm_no_earlier_than_the_transistors(fref_mhz, tests, armed_ns):
    # last arming in the search runs at ss and 600 MHz and at ff and 400 MHz (transistors)
    armed = armed_ns * 1e-3 * fref_mhz
    planned = loop.search_cycles(tests, 0, WAITS) - loop.WINDOW_CYCLES - 2
    assert armed <= planned <= armed + loop.dll_model.DIV


@pytest.mark.parametrize("tests, settle", [(0, 100), (1.5, 100), (2, -1), (2, 10.5)],
                         ids=["no-test", "half-test", "negative-settle", "half-cycle"])
def test_search_cycles_rejects(tests, settle):
    with pytest.raises(ValueError):
        loop.search_cycles(tests, settle, WAITS)


def line_model(i_pump=50e-6, c_vctrl=1e-12):
    """A model whose bands run 2.4 to 1.6 ns over 0.3 to 0.9 V, 1/D linear."""
    band = {"vctrl": [0.3, 0.6, 0.9], "delay": [2.4e-9, 1 / (0.5 / 2.4e-9 + 0.5 / 1.6e-9), 1.6e-9]}
    params = {"vdd": 1.2, "bands": {str(b): band for b in range(4)}, "c_vctrl": c_vctrl,
              "pump": {"vctrl": [0.0, 1.2], "i_up": [i_pump, i_pump], "i_dn": [i_pump, i_pump]},
              "wake": {}, "checker": {"mhz": [500.0], "lead_s": [100e-12], "lag_s": [130e-12]}}
    return loop.dll_model.Loop.from_params(params)


def cycles_within(model, v, period, tolerance):
    errors = []
    for _ in range(1000):
        e = model.delay(0, v) - period
        errors.append(abs(e))
        v += model.pump(v)[0] * e / model.c_vctrl
    return int(np.flatnonzero(np.asarray(errors) > tolerance)[-1]) + 1


@pytest.mark.parametrize("v0", [0.6, 0.45], ids=["start-early", "start-late"])
def test_settle_allowance_known_answer(v0):
    model = line_model()
    needed = cycles_within(model, v0, PERIOD, loop.SETTLE_TOL_S)
    assert 30 < needed < 100
    assert loop.settle_allowance(model, 0, v0, PERIOD) == math.ceil(loop.SETTLE_MARGIN * needed)


def test_settle_allowance_follows_the_loop_gain():
    fast = loop.settle_allowance(line_model(i_pump=100e-6), 0, 0.6, PERIOD)
    slow = loop.settle_allowance(line_model(i_pump=100e-6, c_vctrl=2e-12), 0, 0.6, PERIOD)
    assert 1.8 * fast <= slow <= 2.2 * fast


def test_settle_allowance_never_past_settle_ns():
    most = math.ceil(round(loop.SETTLE_NS * NS / PERIOD, 6))
    assert loop.settle_allowance(line_model(c_vctrl=10e-12), 0, 0.6, PERIOD) == most
    # a start beyond two periods slips, and the model says nothing
    assert loop.settle_allowance(line_model(), 0, 0.6, 0.9 * NS) == math.ceil(round(loop.SETTLE_NS / 0.9, 6))


@pytest.mark.parametrize("period", [0.0, -PERIOD, math.nan], ids=["zero", "negative", "nan"])
def test_settle_allowance_rejects(period):
    with pytest.raises(ValueError):
        loop.settle_allowance(line_model(), 0, 0.6, period)


@pytest.mark.parametrize("corner, fref_mhz, band, tests", [("ss", 600, 0, 2), ("ff", 400, 3, 4)],
                         ids=["fast-end", "slow-end"])
def test_model_cold_lock_on_committed_tables(corner, fref_mhz, band, tests):
    seconds, found_band, found_tests = loop.model_cold_lock(corner, fref_mhz)
    assert (found_band, found_tests) == (band, tests)
    # reset and bias wait, the tests, the acquisition waits, then the model's settling
    clk = 4 / (fref_mhz * 1e6)
    assert seconds > (2 + 6 + tests * 11 + 7) * clk
    assert seconds < 2e-6


def test_model_cold_lock_above_band_0():
    # band 0 at the top precharge of the ss tables gives 1.54 ns, so 700 MHz is out of reach
    seconds, band, tests = loop.model_cold_lock("ss", 700)
    assert (seconds, band, tests) == (None, None, 2)


def test_model_cold_lock_without_tables():
    with pytest.raises(loop.BenchError):
        loop.model_cold_lock("nokit", 600)


def test_logic_deck_search_writes_nothing():
    text = loop.logic_deck("* header", "* cells", 1.2, 1.2, 600.0, {"force": 0, "cycles": 10})
    body = text[text.index("* end of settings"):]
    assert ".param force = 0" in body
    we = re.search(r"^vwe .+$", text, re.M).group(0)
    assert we.count("{force * vddd}") == 2 and "{vddd}" not in we


def test_logic_run_forces_only_a_given_band(monkeypatch, tmp_path):
    decks = capture_deck(monkeypatch)
    for band in (None, 2):
        with pytest.raises(Captured):
            loop.closed_loop_logic("* header", "* cells", 1.2, 1.2, 600.0, band, 10, tmp_path)
    assert ".param force = 0" in decks[0] and ".param force = 1" in decks[1]
    assert ".param band_code = 2" in decks[1]


def test_logic_run_writes_the_search_probes(monkeypatch, tmp_path):
    decks = capture_deck(monkeypatch)
    with pytest.raises(Captured):
        loop.closed_loop_logic("* header", "* cells", 1.2, 1.2, 600.0, None, 10, tmp_path)
    _, written = saved_and_written(decks[0])
    assert len(written) == len(loop.LOGIC_PROBES)
    assert written[-3:] == ["v(cp_en)", "v(top)", "v(rst_n)"]
    assert loop.LOGIC_PROBES[-3:] == ["cp_en", "top", "rst_n"]


@pytest.mark.parametrize("fref_mhz, mode, searched", [(600, None, True), (400, None, True),
                                                      (500, "search", True), (600, "forced", False)],
                         ids=["fast-end", "slow-end", "search-at-500", "forced-at-600"])
def test_run_writes_nothing_in_search_mode(tmp_path, monkeypatch, fref_mhz, mode, searched):
    seen = {}

    def closed(header, cells, vdd, vddd, fref, band, cycles, folder, steps=None):
        seen.update(band=band, cycles=cycles, steps=steps)
        raise Captured

    monkeypatch.setattr(loop, "corner_setup", lambda corner, stand_ins=(): ("", "", 1.14))
    monkeypatch.setattr(loop, "committed_curves", lambda corner: forced_curves())
    monkeypatch.setattr(loop, "closed_loop_logic", closed)
    with pytest.raises(Captured):
        loop.run("ss", fref_mhz, tmp_path, mode=mode, log=lambda text: None)
    if searched:
        model = loop.model_tables("ss")
        _, band, tests = loop.model_cold_lock("ss", fref_mhz)
        _, from_top, _ = loop.dll_model.search(model, 1e-6 / fref_mhz)
        settle = loop.settle_allowance(model, band, model.top if from_top else model.vdd / 2,
                                       1e-6 / fref_mhz)
        assert seen == {"band": None, "steps": loop.STEPS_SEARCH,
                        "cycles": loop.search_cycles(tests, settle, loop.dll_model.logic_waits())}
    else:
        # bands 1 to 3 cover 1.667 ns inside the window; band 3 starts farthest from lock
        assert seen["band"] == 3 and seen["steps"] is None


def test_run_search_refuses_a_band(tmp_path):
    with pytest.raises(ValueError):
        loop.run("ss", 600, tmp_path, band=0, mode="search")


def test_run_search_without_model_lock_needs_cycles(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "corner_setup", lambda corner, stand_ins=(): ("", "", 1.08))
    with pytest.raises(loop.BenchError):
        loop.run("ss", 700, tmp_path, log=lambda text: None)


@pytest.mark.parametrize("made, runs", [([2], [2]), ([3, 3], [2, 3]), ([3, 4], [2, 3])],
                         ids=["as-the-model", "one-more", "two-more"])
def test_search_run_made_again_for_a_spare_test(tmp_path, monkeypatch, made, runs):
    # ss at 600 MHz: the model makes two tests
    sized = []

    def closed(header, cells, vdd, vddd, fref, band, cycles, folder, steps=None):
        sized.append(cycles)
        return {"run": len(sized)}, 0.0

    def tests(w, vddd):
        return [float(n) for n in range(made[w["run"] - 1])]

    def comparisons(*args):
        raise Captured

    monkeypatch.setattr(loop, "corner_setup", lambda corner, stand_ins=(): ("", "", 1.08))
    monkeypatch.setattr(loop, "closed_loop_logic", closed)
    monkeypatch.setattr(loop, "search_tests", tests)
    monkeypatch.setattr(loop, "search_comparisons", comparisons)
    error = loop.BenchError if made[-1] > 3 else Captured
    with pytest.raises(error):
        loop.run("ss", 600, tmp_path, log=lambda text: None)
    model = loop.model_tables("ss")
    settle = loop.settle_allowance(model, 0, model.top, 1e-6 / 600)
    assert sized == [loop.search_cycles(n, settle, loop.dll_model.logic_waits()) for n in runs]


def failed_search():
    """Two tests, band 0 late at v_mid and late again at the top, then cal_fail."""
    run = comparison_run((264 * PS, 90 * PS), (0, 0), (0, 1))
    steps = search_run(TEST_ARMS[:2])
    high_after = lambda at: np.where(TIME > at, VDD, 0.0)
    run.update(cp_en=np.zeros(TIME.size), rst_n=steps["rst_n"], lock=np.zeros(TIME.size),
               cal_fail=high_after(80 * NS), band0=np.zeros(TIME.size), band1=np.zeros(TIME.size))
    return run


def test_failed_search_reports_without_lock(tmp_path, monkeypatch):
    logged = []
    monkeypatch.setattr(loop, "corner_setup", lambda corner, stand_ins=(): ("", "", VDD))
    monkeypatch.setattr(loop, "closed_loop_logic",
                        lambda *args, **kwargs: (failed_search(), 60 * NS - 5 * PS))
    figures = loop.run("ss", 500, tmp_path, cycles=60, mode="search", log=logged.append)
    assert figures["locked"] == 0 and figures["cal_fail"] == 1 and figures["logic_lock"] == 0
    assert figures["search_tests"] == 2 and figures["band_pins"] == 0
    assert figures["top_test_error_ps"] == pytest.approx(90, abs=1e-3)
    assert "lock_ns" not in figures and "spe_ps" not in figures
    assert len(logged) == 2 and "far end +264.0 ps, early 0" in logged[0]
    assert (tmp_path / "figures.json").exists() and not (tmp_path / "error.txt").exists()
