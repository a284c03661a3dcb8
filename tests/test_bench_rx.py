# ==============================================================================
# test_bench_rx.py       Receiver bench figures from known measures
# ==============================================================================

import math

import pytest

from benches import rx

PS  = 1e-12
NS  = 1e-9
FF  = 1e-15
UA  = 1e-6
VDD = 1.2


def timing(tag, out_rise, out_fall, buf_rise, buf_fall, high, iavg):
    return {
        f"dout_rise_{tag}": out_rise * PS,
        f"dout_fall_{tag}": out_fall * PS,
        f"dbuf_rise_{tag}": buf_rise * PS,
        f"dbuf_fall_{tag}": buf_fall * PS,
        f"high_{tag}":      high * NS,
        f"per_{tag}":       2 * NS,
        f"iavg_{tag}":      iavg * UA,
    }


def measures(**change):
    found = {}
    found.update(timing("nominal", 50, 60, 80, 90, 1.02, 50))
    found.update(timing("outload", 60, 72, 85, 96, 1.02, 52))
    found.update(timing("bufload", 51, 61, 100, 112, 1.02, 51))
    found.update(timing("slow", 70, 80, 100, 110, 0.97, 55))
    found.update({
        "dstart_3": 55 * PS, "dsteady_3": 50 * PS,
        "dstart_6": 51 * PS, "dsteady_6": 50 * PS,
        "dstart_9": 49 * PS, "dsteady_9": 50 * PS,
        "iavg_off": 2e-9,
        "ipark":    1e-9,
        "vout_off": 0.005,
        "vbuf_off": 0.002,
        "trip_v":   0.59,
        "cin_low":  3 * FF,
        "cin_high": 4 * FF,
    })
    found.update(change)
    return found


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def test_figures_delays_by_edge():
    result = rx.figures(measures(), VDD)
    assert result["delay_out_ps"] == pytest.approx(55)
    assert result["delay_buf_ps"] == pytest.approx(85)
    assert result["delay_out_rise_ps"] == pytest.approx(50)
    assert result["delay_out_fall_ps"] == pytest.approx(60)
    assert result["delay_buf_rise_ps"] == pytest.approx(80)
    assert result["delay_buf_fall_ps"] == pytest.approx(90)
    assert result["delay_out_slow_edge_ps"] == pytest.approx(75)


@pytest.mark.parametrize("high, dcd", [(1.02, 1.0), (0.98, 1.0), (1.1, 5.0)])
def test_figures_duty_cycle_distortion(high, dcd):
    result = rx.figures(measures(high_nominal=high * NS), VDD)
    assert result["dcd_pct"] == pytest.approx(dcd)
    assert result["dcd_slow_edge_pct"] == pytest.approx(1.5)


def test_figures_power_and_off_state():
    result = rx.figures(measures(), VDD)
    assert result["power_uw"] == pytest.approx(60)
    assert result["off_toggle_current_na"] == pytest.approx(2)
    assert result["off_park_current_na"] == pytest.approx(1)
    assert result["off_out_max_mv"] == pytest.approx(5)
    assert result["off_buf_max_mv"] == pytest.approx(2)
    assert result["trip_offset_mv"] == pytest.approx(-10)


def test_figures_load_pull_on_rising_edge():
    result = rx.figures(measures(), VDD)
    assert result["sens_out_per_out_ps_ff"] == pytest.approx(2.0)
    assert result["sens_buf_per_out_ps_ff"] == pytest.approx(1.0)
    assert result["sens_out_per_buf_ps_ff"] == pytest.approx(0.2)
    assert result["sens_buf_per_buf_ps_ff"] == pytest.approx(4.0)


def test_figures_start_error():
    result = rx.figures(measures(), VDD)
    assert result["start_error_2ns_ps"] == pytest.approx(5)
    assert result["start_error_8ns_ps"] == pytest.approx(1)
    assert result["start_error_14ns_ps"] == pytest.approx(-1)


@pytest.mark.parametrize("low, high", [(3, 4), (4, 3)])
def test_figures_input_capacitance_worst_rail(low, high):
    result = rx.figures(measures(cin_low=low * FF, cin_high=high * FF), VDD)
    assert result["cin_ff"] == pytest.approx(4)


@pytest.mark.parametrize("missing", ["dbuf_fall_nominal", "per_slow", "dstart_6", "ipark", "trip_v",
                                     "cin_high"])
def test_figures_rejects_missing_measure(missing):
    found = measures()
    del found[missing]
    with pytest.raises(KeyError):
        rx.figures(found, VDD)


def test_figures_rejects_zero_period():
    with pytest.raises(ZeroDivisionError):
        rx.figures(measures(per_nominal=0.0), VDD)


def test_figures_rejects_nan():
    with pytest.raises(ValueError):
        rx.figures(measures(dout_rise_nominal=math.nan), VDD)
