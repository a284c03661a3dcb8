# ==============================================================================
# test_bench_buf_load.py Load twin bench figures from known measures
# ==============================================================================

import math

import pytest

from benches import buf_load

PS = 1e-12


def measures(**change):
    found = {
        "dbuf_rise_ref": 197 * PS, "dbuf_rise_fb": 199 * PS,
        "dbuf_fall_ref": 172 * PS, "dbuf_fall_fb": 171 * PS,
        "dout_rise_ref": 108 * PS, "dout_rise_fb": 108 * PS,
        "dout_fall_ref": 96 * PS,  "dout_fall_fb": 97 * PS,
    }
    found.update(change)
    return found


def test_figures_known_skews():
    result = buf_load.figures(measures())
    assert result["buf_rise_skew_ps"] == pytest.approx(2)
    assert result["buf_fall_skew_ps"] == pytest.approx(-1)
    assert result["out_rise_skew_ps"] == pytest.approx(0)
    assert result["out_fall_skew_ps"] == pytest.approx(1)
    assert result["buf_rise_ref_ps"] == pytest.approx(197)


def test_figures_sign_follows_the_side():
    swapped = buf_load.figures(measures(dbuf_rise_ref=199 * PS, dbuf_rise_fb=197 * PS))
    assert swapped["buf_rise_skew_ps"] == pytest.approx(-2)


@pytest.mark.parametrize("missing", ["dbuf_rise_fb", "dout_fall_ref"])
def test_figures_rejects_missing_measure(missing):
    found = measures()
    del found[missing]
    with pytest.raises(KeyError):
        buf_load.figures(found)


def test_figures_rejects_nan():
    with pytest.raises(ValueError):
        buf_load.figures(measures(dout_rise_fb=math.nan))


def test_deck_has_both_sides():
    text = buf_load.deck("tt")
    assert "xload buf_fb vdd 0 dll_buf_load" in text
    assert "xdiv buf_ref clk_div vdd vdd 0 dll_div4" in text
    assert text.count("dll_pfd\n") == 2
