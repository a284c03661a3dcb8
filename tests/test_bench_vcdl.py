# ==============================================================================
# test_bench_vcdl.py     Line bench figures from known delay tables
# ==============================================================================

import math

import numpy as np
import pytest

from benches import spicekit, vcdl

NS  = 1e-9
PS  = 1e-12
UA  = 1e-6
VDD = 1.2

VCTRL = np.array(vcdl.sweep_points(VDD))


def linear_bands(scales):
    """Delay falling linearly to zero at 1.6 V, scaled per band, in seconds."""
    return {b: scale * (1.6 - VCTRL) * NS for b, scale in zip(vcdl.BANDS, scales)}


# ------------------------------------------------------------------------------
# sweep_points
# ------------------------------------------------------------------------------

def test_sweep_points_cover_window_and_slope():
    points = vcdl.sweep_points(VDD)
    assert points[0] == pytest.approx(vcdl.SWEEP)
    assert points[-1] == pytest.approx(VDD - vcdl.SWEEP)
    assert np.all(np.diff(points) > 0)
    for v in (0.35, 0.85, 0.6, 0.575, 0.625):
        assert min(abs(p - v) for p in points) < 1e-9


# ------------------------------------------------------------------------------
# parse_rows and sweep
# ------------------------------------------------------------------------------

def row(v, rise, fall, ibias=20 * UA, supply=-200 * UA):
    values = [v]
    for r, f in zip(rise, fall):
        values += [r, f]
    return "row " + " ".join(f"{x:.6e}" for x in values + [ibias, supply])


RISE = [1.0 * NS, 1.5 * NS, 2.2 * NS, 3.3 * NS]
FALL = [1.1 * NS, 1.6 * NS, 2.4 * NS, 3.6 * NS]


def sweep_log(points):
    lines = ["Circuit: dll_vcdl delay bench"]
    for v in points:
        scale = 1.6 - v
        lines.append(row(v, [r * scale for r in RISE], [f * scale for f in FALL]))
        lines.append("Doing analysis at TEMP = 27.000000")
    return "\n".join(lines) + "\n"


def test_parse_rows():
    data = vcdl.parse_rows(sweep_log([0.3, 0.6]), [0.3, 0.6])
    assert data.shape == (2, 11)
    assert data[1, 0] == pytest.approx(0.6)
    assert data[0, 1] == pytest.approx(1.3 * NS)
    assert data[0, 2] == pytest.approx(1.43 * NS)
    assert data[1, -2] == pytest.approx(20 * UA)
    assert data[1, -1] == pytest.approx(-200 * UA)


@pytest.mark.parametrize(
    "log",
    [
        "",
        sweep_log([0.3]),
        sweep_log([0.3, 0.6, 0.9]),
        sweep_log([0.3, 0.6]).replace("row 6.000000e-01 ", "row 6.000000e-01 $&dr0 "),
        "row 0.3 1e-9 1e-9\nrow 0.6 1e-9 1e-9\n",
    ],
    ids=["empty", "too-few", "too-many", "unset-measure", "short-row"],
)
def test_parse_rows_rejects(log):
    with pytest.raises(spicekit.SimulationError):
        vcdl.parse_rows(log, [0.3, 0.6])


def test_parse_rows_rejects_nan():
    log = row(0.3, RISE, FALL) + "\n" + row(0.6, [math.nan] + RISE[1:], FALL) + "\n"
    with pytest.raises(spicekit.SimulationError):
        vcdl.parse_rows(log, [0.3, 0.6])


def fake_sweep(monkeypatch, log=None):
    def run(deck, folder, name):
        assert "foreach vset" in deck
        return sweep_log(vcdl.sweep_points(VDD)) if log is None else log
    monkeypatch.setattr(spicekit, "run", run)


def test_sweep_columns(tmp_path, monkeypatch):
    fake_sweep(monkeypatch)
    vctrl, rise, fall, ibias, share = vcdl.sweep("tt", tmp_path)
    np.testing.assert_allclose(vctrl, VCTRL, atol=1e-9)
    for b in vcdl.BANDS:
        np.testing.assert_allclose(rise[b], RISE[b] * (1.6 - VCTRL), rtol=1e-6)
        np.testing.assert_allclose(fall[b], FALL[b] * (1.6 - VCTRL), rtol=1e-6)
    np.testing.assert_allclose(ibias, 20 * UA, rtol=1e-6)
    np.testing.assert_allclose(share, 0.1, rtol=1e-6)


def test_delay_table_is_mean_of_edges(tmp_path, monkeypatch):
    fake_sweep(monkeypatch)
    table = vcdl.delay_table("tt", tmp_path)
    vctrl, delay = table[3]
    assert vctrl[0] == pytest.approx(0.2)
    assert delay[0] == pytest.approx(3.45 * NS * 1.4, rel=1e-6)


def test_sweep_rejects_negative_delay(tmp_path, monkeypatch):
    points = vcdl.sweep_points(VDD)
    log = sweep_log(points).replace(row(points[0], [r * 1.4 for r in RISE], [f * 1.4 for f in FALL]),
                                    row(points[0], [-1 * NS] * 4, [f * 1.4 for f in FALL]))
    fake_sweep(monkeypatch, log)
    with pytest.raises(spicekit.SimulationError):
        vcdl.sweep("tt", tmp_path)


def test_sweep_rejects_nan_delay(tmp_path, monkeypatch):
    points = vcdl.sweep_points(VDD)
    log = sweep_log(points).replace(row(points[0], [r * 1.4 for r in RISE], [f * 1.4 for f in FALL]),
                                    row(points[0], [math.nan] * 4, [f * 1.4 for f in FALL]))
    fake_sweep(monkeypatch, log)
    with pytest.raises(spicekit.SimulationError):
        vcdl.sweep("tt", tmp_path)


# ------------------------------------------------------------------------------
# power
# ------------------------------------------------------------------------------

POWER_LOG = {
    "isup":   -100e-6,
    "ibias":  20e-6,
    "trise":  40.10e-9,
    "tfall":  41.20e-9,
    "trise2": 42.10e-9,
    "ioff":   -2e-9,
    "iboff":  1e-9,
    "outoff": 0.003,
}


def fake_power(monkeypatch, values):
    text = "\n".join(f"{name:<16}=  {value:.6e}" for name, value in values.items())
    monkeypatch.setattr(spicekit, "run", lambda deck, folder, name: text + "\n")


def test_power_figures(tmp_path, monkeypatch):
    fake_power(monkeypatch, POWER_LOG)
    fig = vcdl.power("tt", tmp_path, 1, 0.6)
    assert fig["supply_ua"] == pytest.approx(100)
    assert fig["power_mw"] == pytest.approx(0.12)
    assert fig["duty_500mhz_pct"] == pytest.approx(55)
    assert fig["ibias_ua_500mhz"] == pytest.approx(20)
    assert fig["off_supply_na"] == pytest.approx(2)
    assert fig["off_ibias_na"] == pytest.approx(1)
    assert fig["off_out_max_mv"] == pytest.approx(3)


def test_power_duty_with_fall_before_rise(tmp_path, monkeypatch):
    fake_power(monkeypatch, dict(POWER_LOG, tfall=39.20e-9))
    assert vcdl.power("tt", tmp_path, 1, 0.6)["duty_500mhz_pct"] == pytest.approx(55)
    fake_power(monkeypatch, dict(POWER_LOG, tfall=41.00e-9))
    assert vcdl.power("tt", tmp_path, 1, 0.6)["duty_500mhz_pct"] == pytest.approx(45)


def test_power_rejects_missing_measure(tmp_path, monkeypatch):
    values = dict(POWER_LOG)
    del values["trise2"]
    fake_power(monkeypatch, values)
    with pytest.raises(spicekit.SimulationError):
        vcdl.power("tt", tmp_path, 1, 0.6)


def test_power_rejects_zero_period(tmp_path, monkeypatch):
    fake_power(monkeypatch, dict(POWER_LOG, trise2=POWER_LOG["trise"]))
    with pytest.raises(ZeroDivisionError):
        vcdl.power("tt", tmp_path, 1, 0.6)


# ------------------------------------------------------------------------------
# band_figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scales", [(1.0, 1.6, 2.4, 3.0), (1.0, 1.25, 1.875, 3.0)],
                         ids=["widest-low", "widest-high"])
def test_band_figures(scales):
    fig = vcdl.band_figures(VCTRL, linear_bands(scales), VDD)
    assert fig["band0_bottom_ns"] == pytest.approx(1.25)
    assert fig["band0_mid_ns"] == pytest.approx(1.0)
    assert fig["band0_top_ns"] == pytest.approx(0.75)
    assert fig["band3_mid_ns"] == pytest.approx(3.0)
    for b, scale in enumerate(scales):
        assert fig[f"kdl_b{b}_ns_per_v"] == pytest.approx(-scale)
    assert fig["ratio_max"] == pytest.approx(1.6)
    assert fig["top_over_mid_max"] == pytest.approx(1.2)
    assert fig["overlap_min_pct"] == pytest.approx(100 / 24)
    assert fig["monotonic"] == 1.0


def test_band_figures_not_monotonic():
    delay = linear_bands((1.0, 1.5, 2.25, 3.375))
    delay[2] = delay[2].copy()
    delay[2][5] = delay[2][4] + 1 * PS
    assert vcdl.band_figures(VCTRL, delay, VDD)["monotonic"] == 0.0


@pytest.mark.parametrize(
    "vctrl, delay, error",
    [
        (np.array([]), {b: np.array([]) for b in vcdl.BANDS}, ValueError),
        (VCTRL, {b: d[:-1] for b, d in linear_bands((1, 1.5, 2.25, 3.375)).items()}, ValueError),
        (VCTRL, {b: d for b, d in linear_bands((1, 1.5, 2.25, 3.375)).items() if b != 2}, KeyError),
    ],
    ids=["empty", "length", "missing-band"],
)
def test_band_figures_rejects(vctrl, delay, error):
    with pytest.raises(error):
        vcdl.band_figures(vctrl, delay, VDD)


def test_band_figures_rejects_nan():
    delay = linear_bands((1.0, 1.5, 2.25, 3.375))
    delay[1] = np.where(np.isclose(VCTRL, 0.6), math.nan, delay[1])
    with pytest.raises(ValueError):
        vcdl.band_figures(VCTRL, delay, VDD)


def test_band_figures_rejects_sweep_short_of_window():
    inside = (VCTRL > 0.45) & (VCTRL < 1.0)
    delay = {b: d[inside] for b, d in linear_bands((1.0, 1.5, 2.25, 3.375)).items()}
    with pytest.raises(ValueError):
        vcdl.band_figures(VCTRL[inside], delay, VDD)


# ------------------------------------------------------------------------------
# duty_skew
# ------------------------------------------------------------------------------

PERIOD = 2 * NS


def skew_table(low_band, high_band):
    rise = {b: np.full(VCTRL.size, 1.0 * NS) for b in vcdl.BANDS}
    fall = {b: np.full(VCTRL.size, 1.02 * NS) for b in vcdl.BANDS}
    at = int(np.argmin(abs(VCTRL - 0.6)))
    fall[low_band][at] = 0.97 * NS
    fall[high_band][at] = 1.05 * NS
    # outside the window, to be ignored
    fall[0][0] = 0.5 * NS
    fall[3][-1] = 1.5 * NS
    return rise, fall


@pytest.mark.parametrize("low_band, high_band", [(1, 2), (2, 1)])
def test_duty_skew_worst_both_ways(low_band, high_band):
    rise, fall = skew_table(low_band, high_band)
    low, high = vcdl.duty_skew(VCTRL, rise, fall, PERIOD, VDD)
    assert low == pytest.approx(48.5)
    assert high == pytest.approx(52.5)


def test_duty_skew_sign():
    rise = {b: np.full(VCTRL.size, 1.02 * NS) for b in vcdl.BANDS}
    fall = {b: np.full(VCTRL.size, 1.0 * NS) for b in vcdl.BANDS}
    low, high = vcdl.duty_skew(VCTRL, rise, fall, PERIOD, VDD)
    assert (low, high) == (pytest.approx(49), pytest.approx(49))


@pytest.mark.parametrize(
    "vctrl, error",
    [(np.full(VCTRL.size, 0.1), ValueError), (VCTRL[:-1], IndexError)],
    ids=["outside-window", "length"],
)
def test_duty_skew_rejects(vctrl, error):
    rise, fall = skew_table(1, 2)
    with pytest.raises(error):
        vcdl.duty_skew(vctrl, rise, fall, PERIOD, VDD)


def test_duty_skew_rejects_nan():
    rise, fall = skew_table(1, 2)
    fall[1][int(np.argmin(abs(VCTRL - 0.5)))] = math.nan
    with pytest.raises(ValueError):
        vcdl.duty_skew(VCTRL, rise, fall, PERIOD, VDD)


# ------------------------------------------------------------------------------
# pick_power_point
# ------------------------------------------------------------------------------

TARGET = vcdl.POWER_NS * NS


@pytest.mark.parametrize(
    "scales, band, vset",
    [
        ((1.0, 1.5, 2.0, 4.0), 1, 1.6 - 1.6 / 1.5),
        ((1.0, 1.25, 2.0, 4.0), 2, 0.8),
    ],
    ids=["lower-band-nearer", "upper-band-nearer"],
)
def test_pick_power_point(scales, band, vset):
    picked = vcdl.pick_power_point(VCTRL, linear_bands(scales), VDD, TARGET)
    assert picked[0] == band
    assert picked[1] == pytest.approx(vset, abs=1e-9)


def test_pick_power_point_rejects_unreachable():
    with pytest.raises(spicekit.SimulationError):
        vcdl.pick_power_point(VCTRL, linear_bands((4.0, 5.0, 6.0, 7.0)), VDD, TARGET)


def test_pick_power_point_rejects_empty():
    with pytest.raises(ValueError):
        vcdl.pick_power_point(np.array([]), {b: np.array([]) for b in vcdl.BANDS}, VDD, TARGET)


def test_pick_power_point_rejects_nan():
    delay = linear_bands((1.0, 1.5, 2.0, 4.0))
    delay[1] = np.where(np.isclose(VCTRL, 1.0), math.nan, delay[1])
    with pytest.raises((ValueError, spicekit.SimulationError)):
        vcdl.pick_power_point(VCTRL, delay, VDD, TARGET)
