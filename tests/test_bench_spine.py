# ==============================================================================
# test_bench_spine.py    Spine bench figures from known measures
# ==============================================================================

import math

import pytest

from benches import spine

PS  = 1e-12
FF  = 1e-15
VDD = 1.2


def measures(**change):
    found = {
        "dfar_rise":  150 * PS,
        "dfar_fall":  170 * PS,
        "dnear_rise": 60 * PS,
        "dnear_fall": 64 * PS,
        "far_tr":     90 * PS,
        "far_tf":     80 * PS,
        "near_tr":    40 * PS,
        "near_tf":    35 * PS,
        "iavg_on":    250e-6,
        "iavg_off":   0.3e-6,
        "ipark":      2e-9,
        "vfar_off":   0.004,
        "rx_fb":      170 * PS,
        "rx_ref":     155 * PS,
        "rspine":     42.0,
        "cspine_low": 120 * FF,
        "cspine_high": 121 * FF,
        "cin_low":    6 * FF,
        "cin_high":   7 * FF,
    }
    found.update(change)
    return found


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def test_figures_delays_and_edges():
    result = spine.figures(measures(), VDD)
    assert result["delay_far_ps"] == pytest.approx(160)
    assert result["delay_far_rise_ps"] == pytest.approx(150)
    assert result["delay_far_fall_ps"] == pytest.approx(170)
    assert result["delay_near_ps"] == pytest.approx(62)
    assert result["far_rise_ps"] == pytest.approx(90)
    assert result["far_fall_ps"] == pytest.approx(80)
    assert result["near_rise_ps"] == pytest.approx(40)
    assert result["near_fall_ps"] == pytest.approx(35)


def test_figures_power_and_off_state():
    result = spine.figures(measures(), VDD)
    assert result["power_uw"] == pytest.approx(300)
    assert result["off_toggle_current_ua"] == pytest.approx(0.3)
    assert result["off_park_current_na"] == pytest.approx(2)
    assert result["off_far_max_mv"] == pytest.approx(4)


def test_figures_spine_passives():
    result = spine.figures(measures(), VDD)
    assert result["spine_ohm"] == pytest.approx(42)
    assert result["spine_ff"] == pytest.approx(120)


@pytest.mark.parametrize("low, high", [(6, 7), (7, 6)])
def test_figures_input_capacitance_worst_rail(low, high):
    result = spine.figures(measures(cin_low=low * FF, cin_high=high * FF), VDD)
    assert result["cin_ff"] == pytest.approx(7)


@pytest.mark.parametrize("missing", ["dfar_fall", "near_tf", "iavg_on", "rspine", "cspine_low",
                                     "cin_low"])
def test_figures_rejects_missing_measure(missing):
    found = measures()
    del found[missing]
    with pytest.raises(KeyError):
        spine.figures(found, VDD)


def test_figures_rejects_nan():
    with pytest.raises(ValueError):
        spine.figures(measures(dfar_rise=math.nan), VDD)


def test_figures_receiver_skew_sign():
    assert spine.figures(measures(), VDD)["rx_skew_ps"] == pytest.approx(15)
    swapped = spine.figures(measures(rx_fb=155 * PS, rx_ref=170 * PS), VDD)
    assert swapped["rx_skew_ps"] == pytest.approx(-15)


def test_figures_receiver_skew_missing():
    found = measures()
    del found["rx_ref"]
    with pytest.raises(KeyError):
        spine.figures(found, VDD)
