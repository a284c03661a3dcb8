# ==============================================================================
# test_wake_measure.py   Wake bench measurements against known waveforms
# ==============================================================================

import json
import math

import numpy as np
import pytest

from benches import loop, spicekit, wake
from model import dll_model

NS = 1e-9
PS = 1e-12
FS = 1e-15

VDD     = 1.2
VDDD    = 1.1                                      # unequal to vdd, so a swapped level shows
PERIOD  = 2 * NS
EDGE    = 40 * PS
STEP    = 5 * PS
CYCLES  = 110
TIME    = np.arange(0, CYCLES * PERIOD + STEP / 2, STEP)
RISES   = PERIOD / 4 + PERIOD * np.arange(CYCLES)
LAUNCH  = 30 * PS

SLEEP   = 10.3 * PERIOD                            # standby rises
OFF     = 16.1 * PERIOD                            # last enable falls
WAKE    = 40.3 * PERIOD                            # standby falls
ON      = 40.5 * PERIOD                            # first enable rises
ARM     = 60.6 * PERIOD
LOCK    = 70.4 * PERIOD
FIRST   = int(np.flatnonzero(RISES > ARM)[0])


# ------------------------------------------------------------------------------
# Waveform builders
# ------------------------------------------------------------------------------

def level(changes, high, start=0):
    """A pin that starts at start and steps at each (time, new level) with real edges."""
    xs, ys = [TIME[0]], [start * high]
    for t, new in changes:
        xs += [t - EDGE / 2, t + EDGE / 2]
        ys += [ys[-1], new * high]
    xs.append(TIME[-1] + 1)
    ys.append(ys[-1])
    return np.interp(TIME, xs, ys)


def square(rises, width=PERIOD / 2, high=VDD):
    changes = []
    for rise in rises:
        changes += [(rise, 1), (rise + width, 0)]
    return level(changes, high)


def clk_div(stop=OFF, start=ON + 3 * PERIOD):
    """Divided clock toggling every two periods, silent from stop to start."""
    rises = np.arange(0.5 * PERIOD, TIME[-1] - 4 * PERIOD, 4 * PERIOD)
    rises = rises[(rises + 2 * PERIOD < stop) | (rises > start)]
    return square(rises, width=2 * PERIOD)


def wake_run(errors=None, band=2):
    launched = RISES[FIRST:]
    if errors is None:
        count = np.arange(launched.size)
        errors = np.where(count == 0, 60 * PS, np.where(count < 5, 40 * PS, 10 * PS))
    far = launched + PERIOD + errors
    run = {
        "time":     TIME,
        "ref_in":   square(RISES),
        "linein":   square(launched + LAUNCH),
        "far":      square(far[far < TIME[-1] - PERIOD]),
        "pass":     np.full(TIME.size, VDD),
        "isup":     np.full(TIME.size, 1e-3),
        "clk_div":  clk_div(),
        "standby":  level([(SLEEP, 1), (WAKE, 0)], VDDD),
        "arm":      level([(3 * PERIOD, 1), (SLEEP + 3 * PERIOD, 0), (ARM, 1)], VDDD),
        "lock":     level([(5 * PERIOD, 1), (SLEEP + 2 * PERIOD, 0), (LOCK, 1)], VDDD),
        "cal_fail": np.zeros(TIME.size),
        "band0":    np.full(TIME.size, VDD * (band & 1)),
        "band1":    np.full(TIME.size, VDD * (band >> 1)),
    }
    for name, off, on in (("rx_en", OFF - 0.3 * PERIOD, WAKE + 0.1 * PERIOD),
                          ("line_en", OFF, ON), ("spine_en", OFF - 0.1 * PERIOD, ON),
                          ("chk_en", OFF - 0.2 * PERIOD, ON + 0.2 * PERIOD)):
        run[name] = level([(off, 0), (on, 1)], VDDD, start=1)
    return run, errors


# ------------------------------------------------------------------------------
# standby_figures
# ------------------------------------------------------------------------------

def test_standby_known_run():
    run, _ = wake_run()
    found = wake.standby_figures(run, VDD, VDDD, PERIOD)
    assert found["sleep"] == pytest.approx(SLEEP, abs=FS)
    assert found["wake"] == pytest.approx(WAKE, abs=FS)
    assert found["enables_off"] == pytest.approx(OFF, abs=FS)
    # rx_en, the wake path, is the first to rise
    assert found["enables_on"] == pytest.approx(WAKE + 0.1 * PERIOD, abs=FS)
    assert found["standby_cycles"] == pytest.approx(24.3, abs=1e-6)
    assert found["clk_div_edges"] == 0
    assert found["standby_bands"] == [2]


def test_standby_counts_clk_div_edges():
    run, _ = wake_run()
    run["clk_div"] = np.maximum(run["clk_div"], square([30 * PERIOD], width=PERIOD))
    assert wake.standby_figures(run, VDD, VDDD, PERIOD)["clk_div_edges"] == 2


def test_standby_last_enable_sets_the_start():
    # line_en falling late moves the start of standby in either order of the others
    for late in ("line_en", "rx_en"):
        run, _ = wake_run()
        run[late] = level([(OFF + 2 * PERIOD, 0), (ON, 1)], VDDD, start=1)
        found = wake.standby_figures(run, VDD, VDDD, PERIOD)
        assert found["enables_off"] == pytest.approx(OFF + 2 * PERIOD, abs=FS)


def test_standby_first_enable_back_sets_the_end():
    run, _ = wake_run()
    run["rx_en"] = level([(OFF - 0.3 * PERIOD, 0), (ON + PERIOD, 1)], VDDD, start=1)
    run["line_en"] = level([(OFF, 0), (ON - 0.3 * PERIOD, 1)], VDDD, start=1)
    found = wake.standby_figures(run, VDD, VDDD, PERIOD)
    assert found["enables_on"] == pytest.approx(ON - 0.3 * PERIOD, abs=FS)


def test_standby_band_change_shows():
    run, _ = wake_run(band=1)
    run["band1"] = level([(20 * PERIOD, 1)], VDD)
    assert wake.standby_figures(run, VDD, VDDD, PERIOD)["standby_bands"] == [1, 3]


@pytest.mark.parametrize(
    "change",
    [
        lambda w: w.update(standby=np.zeros(TIME.size)),
        lambda w: w.update(standby=level([(SLEEP, 1)], VDDD)),
        lambda w: w.update(chk_en=np.full(TIME.size, VDDD)),
        lambda w: w.update(line_en=level([(OFF, 0)], VDDD, start=1)),
        lambda w: w.update(band0=np.full(TIME.size, VDD / 2)),
        lambda w: w.update(clk_div=w["clk_div"][:-1]),
        lambda w: w.pop("spine_en"),
        lambda w: w["standby"].__setitem__(9, math.nan),
    ],
    ids=["standby-low", "standby-held", "enable-held", "enable-never-back", "band-mid",
         "length", "no-spine-en", "nan"],
)
def test_standby_rejects(change):
    run, _ = wake_run()
    change(run)
    with pytest.raises((wake.BenchError, ValueError, KeyError)):
        wake.standby_figures(run, VDD, VDDD, PERIOD)


# ------------------------------------------------------------------------------
# relock_figures
# ------------------------------------------------------------------------------

def test_relock_known_run():
    run, errors = wake_run()
    found, arm_at, error = wake.relock_figures(run, VDD, VDDD, PERIOD, WAKE)
    assert arm_at == pytest.approx(ARM, abs=FS)
    assert found["relock_ns"] == pytest.approx((LOCK - WAKE) / NS, abs=1e-6)
    assert found["wake_to_arm_ns"] == pytest.approx((ARM - WAKE) / NS, abs=1e-6)
    assert found["wake_start_ps"] == pytest.approx(60, abs=1e-3)
    assert found["error_at_lock_ps"] == pytest.approx(10, abs=1e-3)
    assert found["error_settled_ps"] == pytest.approx(10, abs=1e-3)
    assert found["wake_locked"] == 1
    assert found["lock_kept"] == 1
    assert found["cal_fail"] == 0
    np.testing.assert_allclose(error, errors[:error.size], rtol=0, atol=FS)


def test_relock_error_at_lock_is_last_edge_before_it():
    # the far edge of pad edge 69 lands at 70.25 T + 35 ps, before lock at 70.4 T
    launched = RISES[FIRST:]
    errors = np.where(launched < 69 * PERIOD, 40 * PS, 10 * PS)
    errors[np.flatnonzero(np.isclose(launched, 69.25 * PERIOD, rtol=0, atol=FS))] = 35 * PS
    run, _ = wake_run(errors)
    found, _, _ = wake.relock_figures(run, VDD, VDDD, PERIOD, WAKE)
    assert found["error_at_lock_ps"] == pytest.approx(35, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1], ids=["late", "early"])
def test_relock_error_sign(sign):
    run, _ = wake_run(np.full(RISES[FIRST:].size, sign * 25 * PS))
    found, _, _ = wake.relock_figures(run, VDD, VDDD, PERIOD, WAKE)
    assert found["error_settled_ps"] == pytest.approx(sign * 25, abs=1e-3)
    assert found["wake_start_ps"] == pytest.approx(sign * 25, abs=1e-3)


def test_relock_window_spread():
    errors = 10 * PS + np.where(np.arange(RISES[FIRST:].size) % 2, 1.5 * PS, -1.5 * PS)
    run, _ = wake_run(errors)
    found, _, _ = wake.relock_figures(run, VDD, VDDD, PERIOD, WAKE)
    assert found["window_spread_ps"] == pytest.approx(3, abs=1e-3)
    assert found["error_settled_ps"] == pytest.approx(10, abs=0.2)


def test_relock_lock_dropped_after_wake():
    run, _ = wake_run()
    run["lock"] = level([(5 * PERIOD, 1), (SLEEP + 2 * PERIOD, 0), (LOCK, 1),
                         (90 * PERIOD, 0), (95 * PERIOD, 1)], VDDD)
    found, _, _ = wake.relock_figures(run, VDD, VDDD, PERIOD, WAKE)
    assert found["lock_kept"] == 0
    assert found["wake_locked"] == 0
    assert found["relock_ns"] == pytest.approx((LOCK - WAKE) / NS, abs=1e-6)


def test_relock_cal_fail():
    run, _ = wake_run()
    run["cal_fail"] = level([(100 * PERIOD, 1)], VDDD)
    found, _, _ = wake.relock_figures(run, VDD, VDDD, PERIOD, WAKE)
    assert found["cal_fail"] == 1
    assert found["wake_locked"] == 0


def test_relock_two_periods_is_not_locked():
    run, _ = wake_run(np.full(RISES[FIRST:].size, PERIOD + 10 * PS))
    found, _, _ = wake.relock_figures(run, VDD, VDDD, PERIOD, WAKE)
    assert found["one_period"] == 0
    assert found["wake_locked"] == 0


@pytest.mark.parametrize(
    "change, error",
    [
        (lambda w: w.update(lock=level([(5 * PERIOD, 1), (SLEEP + 2 * PERIOD, 0)], VDDD)),
         wake.BenchError),
        (lambda w: w.update(arm=level([(3 * PERIOD, 1), (SLEEP, 0)], VDDD)), wake.BenchError),
        (lambda w: w.update(far=np.zeros(TIME.size)), loop.BenchError),
        (lambda w: w.update(lock=w["lock"][:-1]), ValueError),
        (lambda w: w.pop("cal_fail"), KeyError),
    ],
    ids=["no-relock", "no-arm", "far-silent", "length", "no-cal-fail"],
)
def test_relock_rejects(change, error):
    run, _ = wake_run()
    change(run)
    with pytest.raises(error):
        wake.relock_figures(run, VDD, VDDD, PERIOD, WAKE)


# ------------------------------------------------------------------------------
# Settling, lock before standby and the model's gap
# ------------------------------------------------------------------------------

def test_settle_time():
    error = np.concatenate([np.linspace(80, 10, 15), np.full(40, 4.0)]) * PS
    # 10 ps at edge 14 is the last one more than 5 ps from the final 4 ps
    assert wake.settle_time(error, PERIOD) == pytest.approx(15 * PERIOD, abs=FS)
    assert wake.settle_time(-error, PERIOD) == pytest.approx(15 * PERIOD, abs=FS)
    assert wake.settle_time(np.full(40, -7 * PS), PERIOD) == 0


def test_settle_time_from_the_far_side():
    # an error that swings past its final value settles when the swing dies out
    error = np.concatenate([[50, -20, 12, -8], np.full(40, 0.0)]) * PS
    assert wake.settle_time(error, PERIOD) == pytest.approx(4 * PERIOD, abs=FS)


@pytest.mark.parametrize("error", [np.full(10, PS), np.array([math.nan] * 40)], ids=["short", "nan"])
def test_settle_time_rejects(error):
    with pytest.raises(ValueError):
        wake.settle_time(error, PERIOD)


def test_lock_before_standby():
    run, _ = wake_run()
    assert wake.lock_before(run, VDDD, SLEEP) == pytest.approx(5 * PERIOD, abs=FS)


def test_lock_after_standby_fails():
    run, _ = wake_run()
    run["lock"] = level([(SLEEP + PERIOD, 1)], VDDD)
    with pytest.raises(wake.BenchError):
        wake.lock_before(run, VDDD, SLEEP)


@pytest.mark.parametrize(
    "transistor, model, gap",
    [(150.0, 100.0, 50.0), (100.0, 150.0, -100 / 3), (110.0, 100.0, 10.0)],
    ids=["slower", "faster", "small"],
)
def test_model_gap(transistor, model, gap):
    assert wake.model_gap_pct(transistor, model) == pytest.approx(gap, rel=1e-12)


@pytest.mark.parametrize("model", [0.0, -100.0, math.nan], ids=["zero", "negative", "nan"])
def test_model_gap_rejects(model):
    with pytest.raises(ValueError):
        wake.model_gap_pct(100.0, model)


# ------------------------------------------------------------------------------
# Band choice and schedule on model tables
# ------------------------------------------------------------------------------

TABLES = spicekit.ROOT / "model" / "params"


def committed(corner):
    return dll_model.Loop.from_params(json.loads((TABLES / f"{corner}.json").read_text()))


def table_loop(mid_delays_ns):
    """Model with four bands whose v_mid delays are given, falling with vctrl."""
    bands = {}
    for band, mid in enumerate(mid_delays_ns):
        v = np.array([0.3, 0.6, 0.9])
        bands[str(band)] = {"vctrl": v.tolist(), "delay": (np.array([1.4, 1.0, 0.8]) * mid * NS).tolist()}
    params = json.loads((TABLES / "tt.json").read_text())
    params["bands"] = bands
    return dll_model.Loop.from_params(params)


@pytest.mark.parametrize(
    "mids, band, error_ps",
    [
        ((1.5, 1.9, 2.15, 2.4), 1, -100),
        ((1.5, 1.85, 2.08, 2.4), 2, 80),
        ((2.08, 1.85, 1.5, 1.2), 0, 80),
    ],
    ids=["early-nearer", "late-nearer", "bands-reversed"],
)
def test_nearest_band(mids, band, error_ps):
    found, error = wake.nearest_band(table_loop(mids), PERIOD)
    assert found == band
    assert error * 1e12 == pytest.approx(error_ps, abs=1e-6)


def test_nearest_band_committed_tables():
    # v_mid delays on the committed tables: tt band 3 at 2.0443 ns, ss band 1 at 2.1044 ns
    # against band 0 at 1.892 ns
    for corner, band, error_ps in (("tt", 3, 44.26), ("ss", 1, 104.37)):
        found, error = wake.nearest_band(committed(corner), PERIOD)
        assert found == band
        assert error * 1e12 == pytest.approx(error_ps, abs=0.1)


def test_nearest_band_needs_the_lock_point_in_the_window():
    # band 0 is 10 ps from the period at v_mid but stays under it across the window
    model = table_loop((1.99, 1.8, 2.15, 2.4))
    model.bands[0] = (np.array([0.3, 0.6, 0.9]), np.array([1.994, 1.99, 1.986]) * NS)
    found, error = wake.nearest_band(model, PERIOD)
    assert found == 2
    assert error * 1e12 == pytest.approx(150, abs=1e-6)


def test_nearest_band_none_covers():
    with pytest.raises(wake.BenchError):
        wake.nearest_band(table_loop((1.0, 1.1, 1.2, 1.3)), PERIOD)


def test_nearest_band_rejects_period():
    with pytest.raises(ValueError):
        wake.nearest_band(table_loop((1.5, 1.9, 2.15, 2.4)), 0.0)


def test_schedule_follows_the_waits():
    model = committed("tt")
    waits = dll_model.logic_waits()
    plan = wake.schedule(model, 3, PERIOD, waits)
    lock = dll_model.acquire(model, 3, model.vdd / 2, PERIOD, waits)
    assert plan["sleep"] == loop.LOGIC_CYCLES + lock + wake.LOCK_HOLD
    assert plan["wake"] - plan["sleep"] == 20 + wake.STANDBY_MIN + wake.STANDBY_SPARE
    # after the wake: receiver start, synchroniser, bias wait and arm, then the model's
    # settling within 5 ps (28 cycles on the committed tt tables) and the window
    settle = wake.settle_cycles(model, 3, PERIOD)
    assert settle == 28 and settle >= lock
    assert plan["cycles"] == plan["wake"] + wake.WAKE_START + 36 + settle + loop.WINDOW_CYCLES + 2
    longer = dict(waits, BIAS_WAIT=waits["BIAS_WAIT"] + 2)
    assert wake.schedule(model, 3, PERIOD, longer)["cycles"] == plan["cycles"] + 8


def test_settle_cycles_rejects_a_band_that_never_settles():
    model = table_loop((1.5, 1.9, 2.15, 2.4))
    with pytest.raises(wake.BenchError):
        wake.settle_cycles(model, 0, 1.0 * NS, cycles=50)


def test_run_fails_without_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(spicekit, "ROOT", tmp_path)
    with pytest.raises(loop.BenchError):
        wake.run("tt", 500, tmp_path / "run", log=lambda text: None)


@pytest.mark.parametrize(
    "garble, error",
    [
        (lambda text: json.dumps(dict(json.loads(text), bands={
            k: v for k, v in json.loads(text)["bands"].items() if k != "2"})), dll_model.ModelError),
        (lambda text: json.dumps({k: v for k, v in json.loads(text).items() if k != "checker"}),
         dll_model.ModelError),
        (lambda text: text[: len(text) // 2], ValueError),
    ],
    ids=["band-missing", "windows-missing", "cut-short"],
)
def test_run_fails_on_garbled_tables(tmp_path, monkeypatch, garble, error):
    params = tmp_path / "model" / "params"
    params.mkdir(parents=True)
    (params / "tt.json").write_text(garble((TABLES / "tt.json").read_text()))
    monkeypatch.setattr(spicekit, "ROOT", tmp_path)
    with pytest.raises(error):
        wake.run("tt", 500, tmp_path / "run", log=lambda text: None)


# ------------------------------------------------------------------------------
# Deck and its two records
# ------------------------------------------------------------------------------

def test_merge_pins():
    run, _ = wake_run()
    wave = {name: run[name] for name in ["time", "far", "lock"]}
    pins = {name: run[name] for name in ["time"] + wake.PIN_PROBES}
    merged = wake.merge_pins(wave, pins)
    assert merged["far"] is run["far"]
    assert merged["standby"] is run["standby"]


@pytest.mark.parametrize("time", [TIME[:-1], TIME + STEP / 2], ids=["shorter", "shifted"])
def test_merge_pins_rejects_other_time(time):
    pins = {name: np.zeros(time.size) for name in wake.PIN_PROBES}
    pins["time"] = time
    with pytest.raises(wake.BenchError):
        wake.merge_pins({"time": TIME}, pins)


def test_wake_deck_writes_pins_before_wave(monkeypatch):
    monkeypatch.setattr(loop, "logic_deck", lambda *a: "title\ntran 1 2\nwrdata wave.txt v(a)\n.end\n")
    text = wake.wake_deck("", "", VDD, VDD, 500, {})
    lines = text.splitlines()
    assert lines[2].startswith("wrdata pins.txt v(standby) v(rx_en)")
    assert lines[3] == "wrdata wave.txt v(a)"


@pytest.mark.parametrize("body", ["title\n.end\n", "wrdata wave.txt v(a)\nwrdata wave.txt v(b)\n"],
                         ids=["none", "two"])
def test_wake_deck_rejects(monkeypatch, body):
    monkeypatch.setattr(loop, "logic_deck", lambda *a: body)
    with pytest.raises(wake.BenchError):
        wake.wake_deck("", "", VDD, VDD, 500, {})


def test_wake_deck_from_loop_deck():
    text = wake.wake_deck("* corner tt\n", "", VDD, VDD, 500,
                          {"band_code": 3, "t_sleep": "1e-7", "t_wake": "2e-7"})
    assert ".param t_sleep = 1e-7" in text
    assert text.index("wrdata pins.txt") < text.index("wrdata wave.txt")
