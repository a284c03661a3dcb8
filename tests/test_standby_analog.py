# ==============================================================================
# test_standby_analog.py Standby current figures from known records
# ==============================================================================

import numpy as np
import pytest

from benches import spicekit, standby_analog as sa

NS   = 1e-9
UA   = 1e-6
VDDD = 1.2

CORE = """* two cells
.subckt dll_core in out en vdd vss
* receiver
xa in mid en vdd vss cell_a
cwire mid vss 2f ; wire estimate
xb mid out vss cell_b
xc out
+ vdd vss cell_c
.ends dll_core
"""


def record(ivdd, ivddd, t_end=100 * NS, count=1001, band=0):
    """A standby record with every pin low, the band held and the reference running."""
    t = np.linspace(0, t_end, count)
    w = {"time": t, "ivdd": np.broadcast_to(ivdd, t.shape).astype(float),
         "ivddd": np.broadcast_to(ivddd, t.shape).astype(float)}
    for name in sa.PINS:
        w[name] = np.zeros_like(t)
    w["band0"] = np.full_like(t, VDDD * (band & 1))
    w["band1"] = np.full_like(t, VDDD * (band >> 1))
    w["ref_in"] = VDDD * (np.sin(2 * np.pi * t / (2 * NS)) > 0)
    return w


# ------------------------------------------------------------------------------
# metered_core
# ------------------------------------------------------------------------------

def test_metered_core_meters_each_cell_on_vdd():
    text, names = sa.metered_core(CORE)
    assert names == ["xa", "xc"]
    lines = text.splitlines()
    assert "vm_xa vdd vdd_xa 0" in lines
    assert "xa in mid en vdd_xa vss cell_a" in lines
    assert "xc out vdd_xc vss cell_c" in lines
    assert "xb mid out vss cell_b" in lines
    assert ".subckt dll_core in out en vdd vss" in lines
    assert "cwire mid vss 2f ; wire estimate" in lines


def test_metered_core_keeps_every_port():
    text, _ = sa.metered_core((spicekit.ROOT / "spice" / "dll_core.spice").read_text())
    original = [line for line in (spicekit.ROOT / "spice" / "dll_core.spice").read_text()
                .replace("\n+", " ").splitlines() if line.startswith(".subckt")]
    found = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert found[0].split() == original[0].split()


@pytest.mark.parametrize("text", [
    CORE.replace(".ends dll_core\n", ""),
    CORE.replace("dll_core in", "dll_other in"),
    CORE.replace("en vdd vss\n", "en vss\n", 1),
    CORE.replace("xb mid out vss cell_b", "mb mid out vss vss sg13_lv_nmos"),
    CORE.replace("cell_a", "cell_a m=2"),
    CORE.replace("cwire mid", "cwire vdd_xa"),
    "garbled\n",
], ids=["no-ends", "other-name", "no-vdd-port", "device", "parameter", "node-taken", "garbled"])
def test_metered_core_rejects(text):
    with pytest.raises(sa.BenchError):
        sa.metered_core(text)


def test_metered_core_needs_a_cell_on_vdd():
    with pytest.raises(sa.BenchError):
        sa.metered_core(CORE.replace("en vdd vss cell_a", "en vss cell_a")
                        .replace("+ vdd vss cell_c", "+ vss cell_c"))


# ------------------------------------------------------------------------------
# Supply figures
# ------------------------------------------------------------------------------

def test_supply_figures_known_answer():
    w = record(0.3 * UA, 0.02 * UA)
    found = sa.supply_figures(w, 20 * NS, 60 * NS)
    assert found["i_vdd_ua"] == pytest.approx(0.3, rel=1e-9)
    assert found["i_vddd_ua"] == pytest.approx(0.02, rel=1e-9)
    assert found["i_ua"] == pytest.approx(0.32, rel=1e-9)
    assert found["i_drift_ua"] == pytest.approx(0, abs=1e-12)


def test_supply_figures_sign_follows_the_meter():
    # a supply that takes current back reads negative, never folded into the sum as positive
    found = sa.supply_figures(record(0.3 * UA, -0.1 * UA), 20 * NS, 60 * NS)
    assert found["i_ua"] == pytest.approx(0.2, rel=1e-9)


def test_supply_figures_mean_is_time_weighted():
    # Dense samples on a 1 ns step must not outweigh the flat part. The
    # trapezoids on either side of the step add half a nanosecond each.
    t = np.concatenate((np.linspace(0, 49 * NS, 50), np.linspace(50 * NS, 51 * NS, 1001)[1:-1],
                        np.linspace(51 * NS, 100 * NS, 50)))
    i = np.where((t > 50 * NS) & (t < 51 * NS), 2.0 * UA, 1.0 * UA)
    w = record(0.0, 0.0, count=len(t))
    w["time"], w["ivdd"], w["ivddd"] = t, i, np.zeros_like(t)
    found = sa.supply_figures(w, 0, 100 * NS)
    assert found["i_vdd_ua"] == pytest.approx(1.02, abs=0.006)


def test_drift_sign_and_rising_check():
    t = np.linspace(0, 100 * NS, 1001)
    up = record(0.0, 0.0)
    up["ivdd"] = (1.0 + t / (100 * NS)) * UA
    down = record(0.0, 0.0)
    down["ivdd"] = (2.0 - t / (100 * NS)) * UA
    rise = sa.supply_figures(up, 0, 100 * NS)
    fall = sa.supply_figures(down, 0, 100 * NS)
    assert rise["i_drift_ua"] == pytest.approx(0.5, rel=1e-6)
    assert fall["i_drift_ua"] == pytest.approx(-0.5, rel=1e-6)
    sa.rising(fall)
    with pytest.raises(sa.BenchError):
        sa.rising(rise)


def test_window_outside_the_record_fails():
    with pytest.raises(ValueError):
        sa.supply_figures(record(UA, 0.0), 50 * NS, 150 * NS)


def test_garbled_current_fails():
    w = record(UA, 0.0)
    w["ivdd"][500] = np.nan
    with pytest.raises(ValueError):
        sa.supply_figures(w, 0, 100 * NS)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time i(vmeas) i(vmeasd)\n0 1e-7 1e-9\n1e-9 1e-7\n")
    with pytest.raises((ValueError, spicekit.SimulationError)):
        spicekit.read_wrdata(path, sa.CURRENTS)


# ------------------------------------------------------------------------------
# Cell shares
# ------------------------------------------------------------------------------

def test_cell_figures_add_up_and_name_the_leader():
    t = np.linspace(0, 100 * NS, 101)
    shares = {"time": t, "xdiv": np.full_like(t, 0.25 * UA), "xcp": np.full_like(t, 0.05 * UA)}
    found = sa.cell_figures(shares, ["xdiv", "xcp"], 0, 100 * NS, 0.3)
    assert found == {"i_div_ua": pytest.approx(0.25), "i_cp_ua": pytest.approx(0.05)}
    assert sa.leaders(found, ["xcp", "xdiv"], 1) == [("xdiv", pytest.approx(0.25))]
    assert sa.leaders(found, ["xdiv", "xcp"], 1) == [("xdiv", pytest.approx(0.25))]


def test_cell_figures_missing_current_fails():
    t = np.linspace(0, 100 * NS, 101)
    shares = {"time": t, "xdiv": np.full_like(t, 0.25 * UA)}
    with pytest.raises(sa.BenchError):
        sa.cell_figures(shares, ["xdiv"], 0, 100 * NS, 0.5)


def test_cell_key_cannot_hide_a_supply():
    assert sa.cell_key("xrx_ref") == "i_rx_ref_ua"
    with pytest.raises(sa.BenchError):
        sa.cell_key("xvdd")


# ------------------------------------------------------------------------------
# Standby state and pins
# ------------------------------------------------------------------------------

def test_standby_state_passes_when_quiet():
    assert sa.standby_faults(record(UA, 0.0, band=2), VDDD, 2, 10 * NS) == []


@pytest.mark.parametrize("pin", ["rx_en", "cp_en", "prechg", "line_en"])
def test_standby_state_catches_a_high_pin(pin):
    w = record(UA, 0.0)
    w[pin][-10:] = VDDD
    assert any(pin in fault for fault in sa.standby_faults(w, VDDD, 0, 10 * NS))


def test_standby_state_catches_a_wrong_band():
    assert sa.standby_faults(record(UA, 0.0, band=1), VDDD, 2, 10 * NS)
    assert sa.standby_faults(record(UA, 0.0, band=2), VDDD, 1, 10 * NS)


def test_standby_state_catches_a_running_divider():
    w = record(UA, 0.0)
    w["clk_div"] = w["ref_in"].copy()
    assert any("clk_div" in fault for fault in sa.standby_faults(w, VDDD, 0, 10 * NS))


def test_figures_of_refuses_a_record_out_of_standby():
    w = record(UA, 0.0)
    w["spine_en"][:] = VDDD
    t = w["time"]
    with pytest.raises(sa.BenchError):
        sa.figures_of(w, {"time": t, "xa": w["ivdd"]}, ["xa"], VDDD, 0, 20 * NS, 60 * NS)


def test_pin_levels_hold_the_band():
    text = sa.pin_levels(VDDD, 2)
    assert f"vl_band1 band1_l 0 {VDDD}\n" in text
    assert "vl_band0 band0_l 0 0.0\n" in text
    assert "vl_rx_en rx_en_l 0 0.0\n" in text
    with pytest.raises(ValueError):
        sa.pin_levels(VDDD, 4)


def test_pin_edges_drop_the_pump_before_the_enables():
    text = sa.pin_edges(VDDD, 0, 60 * NS, 68 * NS)
    assert "vl_cp_en cp_en_l 0 pwl(0 1.2 6.000000e-08 1.2" in text
    assert "vl_line_en line_en_l 0 pwl(0 1.2 6.800000e-08 1.2" in text
    assert "vl_arm arm_l 0 0.0\n" in text
    with pytest.raises(ValueError):
        sa.pin_edges(VDDD, 0, 68 * NS, 60 * NS)


# ------------------------------------------------------------------------------
# Peak of the hold
# ------------------------------------------------------------------------------

def test_peak_mean_known_answer():
    t = np.linspace(0, 100e-6, 10001)
    i = np.where((t > 40e-6) & (t < 50e-6), 20 * UA, 1 * UA)
    peak, at = sa.peak_mean_ua(t, i, 1e-6, 100e-6, 10e-6)
    assert peak == pytest.approx(20, rel=0.01)
    assert at == pytest.approx(50e-6, abs=0.6e-6)


def test_peak_mean_span_too_long_fails():
    t = np.linspace(0, 10e-6, 11)
    with pytest.raises(ValueError):
        sa.peak_mean_ua(t, np.ones_like(t), 0, 10e-6, 20e-6)
