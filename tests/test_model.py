# ==============================================================================
# test_model.py          Phase-domain model against hand-worked answers
# ==============================================================================

import math

import numpy as np
import pytest

from model import characterise, dll_model, noise

VDD = 1.2
C = 1.6e-12
ICP = 40e-6


def params(offset=0.3e9, pump_up=ICP, pump_dn=ICP):
    """Bands with 1/D = (offset + 1 GHz/V x vctrl) / 1.2^band, a flat pump."""
    v = np.linspace(0.30, 0.90, 7)
    bands = {str(b): {"vctrl": v.tolist(), "delay": (1.2 ** b / (offset + 1e9 * v)).tolist()}
             for b in range(4)}
    pv = np.linspace(0.2, 1.0, 9)
    return {
        "vdd": VDD,
        "bands": bands,
        "pump": {"vctrl": pv.tolist(), "i_up": [pump_up] * 9, "i_dn": [pump_dn] * 9},
        "c_vctrl": C,
        "wake": {"rx_s": 10e-9, "line_s": 25e-9, "prechg_s": 25e-9, "pump_s": 1e-9},
        "noise": {"points": []},
        "checker": {"mhz": [400.0, 500.0, 600.0], "lead_s": [100e-12] * 3, "lag_s": [130e-12] * 3},
    }


# ------------------------------------------------------------------------------
# Loop dynamics
# ------------------------------------------------------------------------------

def test_bandwidth_known():
    assert dll_model.bandwidth_hz(0.05, 500e6) == pytest.approx(
        -math.log(0.95) * 500e6 / (2 * math.pi), rel=1e-12)
    assert dll_model.bandwidth_hz(0.05, 500e6) == pytest.approx(4.082e6, rel=1e-3)


def test_bandwidth_without_low_pass_is_half_the_reference():
    for gain in (1.0, 1.5):
        assert dll_model.bandwidth_hz(gain, 500e6) == 250e6
    for gain in (0.0, -0.1):
        with pytest.raises(dll_model.ModelError):
            dll_model.bandwidth_hz(gain, 500e6)


def test_lock_point_and_gain_known():
    loop = dll_model.Loop.from_params(params())
    # band 0 reaches 1/D = 0.9 GHz at 0.6 V
    assert loop.lock_point(0, 1 / 0.9e9) == pytest.approx(0.6, abs=2e-3)
    # band 1 is 1.2 times slower: 1/D = 0.9 GHz needs 1.08e9 - 0.3e9 = 0.78 V
    assert loop.lock_point(1, 1 / 0.9e9) == pytest.approx(0.78, abs=2e-3)
    # |dD/dv| = 1e9 / (0.9e9)^2 at 0.6 V in band 0
    assert loop.gain(0, 0.6) == pytest.approx(1e9 / 0.9e9 ** 2, rel=1e-3)
    assert dll_model.cycle_gain(loop, 0, 0.6) == pytest.approx(1e9 / 0.9e9 ** 2 * ICP / C, rel=1e-3)


def test_lock_point_outside_window_is_none():
    loop = dll_model.Loop.from_params(params())
    # band 0 at the window top 0.85 V gives 1/D = 1.15 GHz
    assert loop.lock_point(0, 1 / 1.3e9) is None
    assert loop.lock_point(3, 1 / 0.2e9) is None


def test_settle_converges_from_either_side():
    loop = dll_model.Loop.from_params(params())
    period = 1 / 0.9e9
    for v0 in (0.45, 0.80):
        errors, v, slipped = dll_model.settle(loop, 0, v0, period, 400)
        assert not slipped
        assert abs(errors[-1]) < 1e-13
        assert v == pytest.approx(0.6, abs=3e-3)
    # a late start raises vctrl, an early start lowers it
    late, _, _ = dll_model.settle(loop, 0, 0.45, period, 1)
    early, _, _ = dll_model.settle(loop, 0, 0.80, period, 1)
    assert late[0] > 0 > early[0]


def test_settle_reports_a_slip_past_two_periods():
    loop = dll_model.Loop.from_params(params())
    # band 3 at 0.3 V is 1.728 / 0.6 GHz = 2.88 ns, over two periods of 1.25 ns
    _, _, slipped = dll_model.settle(loop, 3, 0.30, 1.25e-9, 10)
    assert slipped


def test_search_cases():
    loop = dll_model.Loop.from_params(params())
    # v_mid 0.6 V: band delays 1.11, 1.33, 1.60, 1.92 ns
    assert dll_model.search(loop, 1.2e-9)[0] == 1
    assert dll_model.search(loop, 1.5e-9)[0] == 2
    # every band early at v_mid keeps band 3
    assert dll_model.search(loop, 2.5e-9)[0] == 3
    # band 0 late at v_mid but early at the top starts from the top
    band, from_top, _ = dll_model.search(loop, 1.0e-9)
    assert (band, from_top) == (0, True)
    # band 0 late at the top as well fails
    assert dll_model.search(loop, 0.8e-9)[0] is None


def test_search_tests_band_0_at_the_top_precharge():
    # band 0's table carried on to the top precharge, 0.9 vdd = 1.08 V
    p = params()
    v = np.linspace(0.30, 1.08, 14)
    p["bands"]["0"] = {"vctrl": v.tolist(), "delay": (1 / (0.3e9 + 1e9 * v)).tolist()}
    loop = dll_model.Loop.from_params(p)
    assert loop.top == pytest.approx(1.08)
    # 1/D is 1.15 GHz at the window top 0.85 V and 1.38 GHz at 1.08 V, so a
    # 1.3 GHz reference is late at the window top and early at the top precharge
    assert loop.delay(0, loop.window[1]) > 1 / 1.3e9 > loop.delay(0, loop.top)
    band, from_top, tests = dll_model.search(loop, 1 / 1.3e9)
    assert (band, from_top, tests) == (0, True, 2)
    # and the run starts acquiring from there
    seconds, band = dll_model.cold_lock_s(loop, 1.3e9, dll_model.logic_waits())
    assert band == 0 and seconds is not None
    # 1.45 GHz is late at the top precharge as well
    assert dll_model.search(loop, 1 / 1.45e9) == (None, False, 2)


def test_figures_of_a_synthetic_loop():
    p = params()
    p["noise"]["points"] = [flat_point(v, 20e-6, 2e-12) for v in (0.4, 0.6, 0.8)]
    # at 500 MHz bands 0 and 1 lock below the window and band 2 at 0.42 V
    p["isf"] = kick_tables(2)
    f = dll_model.figures(p)
    assert f["bw_min_mhz"] < f["bw_max_mhz"]
    assert f["locks"] in (0, 1)
    assert f["rj_band"] == 2
    # flat bias noise adds nothing, each kicked node 0.1 ps a stage
    assert f["rj_bias_ps"] == pytest.approx(0.0, abs=1e-6)
    assert f["rj_stage_ps"] == pytest.approx(0.2 * IN_BAND, rel=1e-9, abs=0)
    assert f["rj_rx_ps"] == pytest.approx(0.1 * math.sqrt(2) * IN_BAND, rel=1e-9, abs=0)
    for source in ("gate", "rx_fb", "drv"):
        assert f[f"rj_{source}_ps"] == pytest.approx(0.1 * IN_BAND, rel=1e-9, abs=0)
    assert f["rj_ps"] == pytest.approx(0.3 * IN_BAND, rel=1e-9, abs=0)


def test_figures_without_kick_tables_fail():
    p = params()
    p["noise"]["points"] = [flat_point(v, 20e-6, 2e-12) for v in (0.4, 0.6, 0.8)]
    with pytest.raises(dll_model.ModelError):
        dll_model.figures(p)


def test_garbled_tables_fail():
    p = params()
    del p["bands"]["2"]
    with pytest.raises(dll_model.ModelError):
        dll_model.Loop.from_params(p)
    p = params()
    p["bands"]["1"]["delay"] = p["bands"]["1"]["delay"][::-1]
    with pytest.raises(dll_model.ModelError):
        dll_model.Loop.from_params(p)
    p = params()
    p["c_vctrl"] = -1e-12
    with pytest.raises(dll_model.ModelError):
        dll_model.Loop.from_params(p)


def test_logic_waits_read_from_the_source(tmp_path):
    waits = dll_model.logic_waits()
    assert waits["BIAS_WAIT"] > 0 and waits["TIMEOUT"] % 8 == 0
    bad = tmp_path / "ctrl.sv"
    bad.write_text("module dll_ctrl; endmodule\n")
    with pytest.raises(dll_model.ModelError):
        dll_model.logic_waits(bad)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def flat_point(v, current, amps_per_rthz):
    freq = np.geomspace(1e3, 1e10, 141)
    return {"vctrl": v, "i_bias": current, "freq": freq.tolist(),
            "i_noise": [amps_per_rthz] * freq.size}


def test_integral_of_flat_and_one_over_f():
    freq = np.geomspace(1e3, 1e10, 141)
    assert noise.integrate_log(freq, np.full(freq.size, 2.0), 1e4, 2.5e8) == pytest.approx(
        2.0 * (2.5e8 - 1e4), rel=1e-3)
    assert noise.integrate_log(freq, 1.0 / freq, 1e4, 1e8) == pytest.approx(
        math.log(1e4), rel=1e-3)


def test_integral_limits_outside_fail():
    freq = np.geomspace(1e3, 1e6, 10)
    with pytest.raises(noise.NoiseError):
        noise.integrate_log(freq, np.ones(10), 1e4, 1e7)


def stepped_point(excess, floor=1e-24, current=20e-6):
    """Bias noise of floor + excess A^2/Hz below 1 GHz and floor above."""
    freq = np.geomspace(1e3, 1e10, 141)
    psd = np.where(freq < noise.WHITE_FROM_HZ, floor + excess, floor)
    return {"vctrl": 0.6, "i_bias": current, "freq": freq.tolist(),
            "i_noise": np.sqrt(psd).tolist()}


def test_bias_jitter_known():
    # (D/I)^2 x 9.9e-23 = 9.9e-31 s^2/Hz, high-passed at 1 MHz over 10 kHz to
    # 250 MHz: 9.9e-31 x (2.4999e8 - 1e6 x (atan 250 - atan 0.01)), 15.7 ps rms
    point = stepped_point(9.9e-23)
    j = noise.bias_jitter(point, 2e-9, 1e6)
    assert j == pytest.approx(15.7e-12, rel=0.02, abs=0)
    # twice the current, half the relative noise
    assert noise.bias_jitter(stepped_point(9.9e-23, current=40e-6), 2e-9, 1e6) == pytest.approx(
        j / 2, rel=1e-9, abs=0)


def test_flat_bias_noise_gives_no_jitter():
    # the floor is the leg's own thermal noise, which the stages' kicks take
    assert noise.bias_jitter(flat_point(0.6, 20e-6, 2e-12), 2e-9, 4e6) == pytest.approx(
        0.0, abs=1e-18)


def test_correlated_jitter_is_high_passed():
    point = stepped_point(1e-22)
    wide = noise.bias_jitter(point, 2e-9, 1e6)
    narrow = noise.bias_jitter(point, 2e-9, 20e6)
    assert narrow < wide


def test_garbled_spectrum_file(tmp_path):
    path = tmp_path / "bias_noise.txt"
    path.write_text(" frequency onoise_spectrum\n1e3 1e-6\n1e4 nope\n")
    with pytest.raises(ValueError):
        noise.read_blocks(path)
    points = tmp_path / "points.txt"
    points.write_text("point 0.4\ni_bias = 1e-5\npoint 0.6\n")
    with pytest.raises(noise.NoiseError):
        noise.read_points(points)


# ------------------------------------------------------------------------------
# Start-up times
# ------------------------------------------------------------------------------

def test_first_settled_edge_known():
    launch = np.arange(20) * 2.5e-9
    delay = np.where(launch < 20e-9, 1.5e-9, 1.0e-9)
    arrive = launch + delay
    # the first arrival at 1.0 ns delay is launched at 20 ns
    assert characterise.first_settled_edge(launch, arrive, 5e-9, 0.02) == pytest.approx(16e-9)


def test_first_settled_edge_never_settled_fails():
    launch = np.arange(10) * 2.5e-9
    arrive = launch + 1e-9 + np.arange(10) * 0.1e-9
    with pytest.raises(characterise.CharacteriseError):
        characterise.first_settled_edge(launch, arrive[:3], 0.0, 0.02)


def test_settle_time_known_and_signs():
    t = np.linspace(0, 100e-9, 1001)
    for start_level in (0.0, 1.2):
        x = 0.6 + (start_level - 0.6) * np.exp(-np.maximum(t - 20e-9, 0) / 5e-9)
        expected = 5e-9 * math.log(0.6 / 0.01)
        assert characterise.settle_time(t, x, 20e-9, 0.01) == pytest.approx(expected, abs=0.2e-9)


def test_clean_curve_drops_unclean_points():
    points = np.linspace(0.30, 0.90, 7)
    delays = 1 / (0.3e9 + 1e9 * points)
    delays[[0, 6]] = np.nan
    curve = characterise.clean_curve(2, points, delays)
    assert curve["vctrl"] == pytest.approx(points[1:6].tolist())
    assert curve["delay"] == pytest.approx(delays[1:6].tolist())


def test_clean_curve_garbled_fails():
    points = np.linspace(0.30, 0.90, 7)
    few = np.full(7, np.nan)
    few[[2, 3]] = 1e-9
    with pytest.raises(characterise.CharacteriseError):
        characterise.clean_curve(0, points, few)
    with pytest.raises(characterise.CharacteriseError):
        characterise.clean_curve(0, points, np.full(6, 1e-9))


def test_settle_time_garbled_fails():
    t = np.linspace(0, 1e-9, 11)
    x = np.full(11, np.nan)
    with pytest.raises(characterise.CharacteriseError):
        characterise.settle_time(t, x, 0.0, 0.01)


def pump_currents(tau_up, tau_dn, t_cp=50e-9, stop=300e-9):
    """Up and dn currents of 40 uA that rise after t_cp, each with its own time constant."""
    t = np.linspace(0, stop, 3001)
    after = np.maximum(t - t_cp, 0)
    on = t >= t_cp
    i_up = 40e-6 * on * (1 - np.exp(-after / tau_up))
    i_dn = -40e-6 * on * (1 - np.exp(-after / tau_dn))
    return t, i_up, i_dn


def test_pump_start_known_either_order():
    # 10% of final is reached tau x ln 10 after t_cp, and the slower side counts
    expected = 30e-9 + 10e-9 * math.log(10)
    for tau_up, tau_dn in ((10e-9, 5e-9), (5e-9, 10e-9)):
        t, i_up, i_dn = pump_currents(tau_up, tau_dn)
        assert characterise.pump_start(t, i_up, i_dn, 20e-9) == pytest.approx(expected, abs=0.2e-9)


def test_pump_start_counts_from_the_line_enable():
    t, i_up, i_dn = pump_currents(10e-9, 5e-9)
    assert (characterise.pump_start(t, i_up, i_dn, 0.0)
            - characterise.pump_start(t, i_up, i_dn, 20e-9)) == pytest.approx(20e-9, abs=1e-12)


def test_pump_start_unsettled_record_fails():
    # with a 200 ns time constant a current still moves 4% over the last 20 ns
    for tau_up, tau_dn in ((200e-9, 5e-9), (5e-9, 200e-9)):
        t, i_up, i_dn = pump_currents(tau_up, tau_dn)
        with pytest.raises(characterise.CharacteriseError):
            characterise.pump_start(t, i_up, i_dn, 20e-9)


@pytest.mark.parametrize("damage", ["nan", "short", "dead"])
def test_pump_start_garbled_fails(damage):
    t, i_up, i_dn = pump_currents(10e-9, 5e-9)
    if damage == "nan":
        i_dn[100] = np.nan
    elif damage == "short":
        i_up = i_up[:-1]
    else:
        i_up = np.zeros_like(t)
    with pytest.raises(characterise.CharacteriseError):
        characterise.pump_start(t, i_up, i_dn, 20e-9)


# ------------------------------------------------------------------------------
# Relock
# ------------------------------------------------------------------------------

def relock_with_pump(pump_s, fref=600e6):
    p = params()
    p["wake"]["pump_s"] = pump_s
    loop = dll_model.Loop.from_params(p)
    waits = {"BIAS_WAIT": 6, "EMPTY_WAIT": 6, "PUMP_WAIT": 3, "READ_WAIT": 5, "TIMEOUT": 128}
    return dll_model.relock_s(loop, fref, 1, waits)


def test_relock_sees_a_late_pump_as_a_late_first_correction():
    # dll_ctrl arms six clk_div after line_en, 40 ns at 600 MHz
    early = relock_with_pump(1e-9)
    assert relock_with_pump(39e-9) == pytest.approx(early, abs=1e-15)
    assert relock_with_pump(70e-9) - early == pytest.approx(30e-9, abs=1e-15)
    assert relock_with_pump(160e-9) - early == pytest.approx(120e-9, abs=1e-15)


def test_relock_without_a_pump_start_fails():
    p = params()
    del p["wake"]["pump_s"]
    loop = dll_model.Loop.from_params(p)
    with pytest.raises(KeyError):
        dll_model.relock_s(loop, 600e6, 1, dll_model.logic_waits())


# ------------------------------------------------------------------------------
# Agreement on the frequency step
# ------------------------------------------------------------------------------

from model import agree  # noqa: E402


def test_normalised_known():
    errors = [80e-12, 40e-12, 20e-12, 10e-12, 0.0]
    assert agree.normalised(errors, 0.0) == pytest.approx([1, 0.5, 0.25, 0.125, 0], abs=1e-12)
    # a settled offset is taken out before scaling
    shifted = np.asarray(errors) - 5e-12
    assert agree.normalised(shifted, -5e-12) == pytest.approx([1, 0.5, 0.25, 0.125, 0], abs=1e-12)


def test_normalised_garbled_fails():
    with pytest.raises(agree.AgreeError):
        agree.normalised([1e-12, np.nan], 0.0)
    with pytest.raises(agree.AgreeError):
        agree.normalised([0.0, 0.0], 0.0)


def test_step_error_known_in_either_order():
    model = 0.9 ** np.arange(60)
    slower = 0.93 ** np.arange(60)
    gap = np.max(np.abs(slower - model)[model >= 0.05]) * 100
    assert agree.step_error_pct(slower, model) == pytest.approx(gap, rel=1e-12)
    # a gap late in the response counts as much as an early one
    late = model.copy()
    late[20] += 0.1
    assert agree.step_error_pct(late, model) == pytest.approx(10.0, rel=1e-9)
    early = model.copy()
    early[1] -= 0.1
    assert agree.step_error_pct(early, model) == pytest.approx(10.0, rel=1e-9)


def test_step_error_short_run_fails():
    model = 0.9 ** np.arange(60)
    with pytest.raises(agree.AgreeError):
        agree.step_error_pct(model[:10], model)


def test_step_cycles_known():
    # a response of 0.9 ** n is last at or above 1% at n = 43, so 44 cycles and 10 more
    assert agree.step_cycles(0.9 ** np.arange(200) * 80e-12) == 54
    # slow responses are held to the longest run, fast ones to the shortest
    assert agree.step_cycles(0.99 ** np.arange(600) * 80e-12) == agree.MAX_CYCLES
    assert agree.step_cycles(0.5 ** np.arange(60) * 80e-12) == agree.MIN_CYCLES


def test_step_cycles_garbled_fails():
    with pytest.raises(agree.AgreeError):
        agree.step_cycles([80e-12, np.nan, 1e-12])


# ------------------------------------------------------------------------------
# Band of the step
# ------------------------------------------------------------------------------

T1 = 2e-9
T2 = T1 / (1 + agree.STEP)


def locked_at(v_lock, slope=1.0):
    """A band whose 1/D is 1/T1 at v_lock and rises by slope/T1 a volt."""
    v = np.linspace(0.30, 0.90, 7)
    return {"vctrl": v.tolist(), "delay": (T1 / (1 + slope * (v - v_lock))).tolist()}


def stepped_loop(locks, slopes=(1.0, 1.0, 1.0, 1.0)):
    p = params()
    p["bands"] = {str(b): locked_at(v, s) for b, (v, s) in enumerate(zip(locks, slopes))}
    return dll_model.Loop.from_params(p)


def test_choose_band_nearest_mid_in_either_order():
    # lock points 0.03 V below and 0.04 V above v_mid
    assert agree.choose_band(stepped_loop((0.45, 0.57, 0.64, 0.75)), T1, T2) == 1
    assert agree.choose_band(stepped_loop((0.45, 0.64, 0.57, 0.75)), T1, T2) == 2


def test_choose_band_needs_both_periods():
    # band 3 locks at v_mid, but its flat curve reaches T2 only past the window
    loop = stepped_loop((0.45, 0.64, 0.75, 0.60), slopes=(1.0, 1.0, 1.0, 0.1))
    assert loop.lock_point(3, T1) == pytest.approx(0.60, abs=1e-3)
    assert agree.choose_band(loop, T1, T2) == 1


def test_choose_band_none_fails():
    with pytest.raises(agree.AgreeError):
        agree.choose_band(stepped_loop((0.2, 0.2, 0.9, 0.9)), T1, T2)


def test_step_model_uses_own_curve():
    committed = stepped_loop((0.45, 0.57, 0.64, 0.75))
    p = params()
    model, v1 = agree.step_model(committed, 1, locked_at(0.62), VDD, p["pump"], C, T1, T2)
    assert v1 == pytest.approx(0.62, abs=1e-3)
    assert model.lock_point(1, T2) == pytest.approx(0.66, abs=2e-3)
    assert model.lock_point(2, T1) == pytest.approx(0.64, abs=1e-3)


def test_step_model_band_lost_on_own_curve_fails():
    committed = stepped_loop((0.45, 0.57, 0.64, 0.75))
    p = params()
    # T1 locks at 0.83 V on this run's curve, T2 would need 0.87 V
    with pytest.raises(agree.AgreeError):
        agree.step_model(committed, 1, locked_at(0.83), VDD, p["pump"], C, T1, T2)


def test_step_model_garbled_curve_fails():
    committed = stepped_loop((0.45, 0.57, 0.64, 0.75))
    p = params()
    rising = locked_at(0.60)
    rising["delay"] = rising["delay"][::-1]
    with pytest.raises(dll_model.ModelError):
        agree.step_model(committed, 1, rising, VDD, p["pump"], C, T1, T2)


# ------------------------------------------------------------------------------
# Random jitter
# ------------------------------------------------------------------------------

# share of a white edge density, spread over 0 to 250 MHz, that falls in 10 kHz to 250 MHz
IN_BAND = math.sqrt((250e6 - 10e3) / 250e6)


def kick_tables(band, fref=500e6):
    """One all-pass node for every source, each 0.1 ps rms a stage, rx in two nodes."""
    freq = (1e3 * 10 ** (np.arange(28) / 5)).tolist()
    nodes = []
    for source, count in (("stage", 4), ("gate", 1), ("rx", 1), ("rx", 1), ("rx_fb", 1),
                          ("drv", 1)):
        nodes.append({"name": f"{source}_{len(nodes)}", "source": source, "count": count,
                      "path": "allpass", "white_s2": (0.1e-12) ** 2,
                      "freq": freq, "slow_s2_hz": [0.0] * len(freq)})
    return {"band": band, "fref": fref, "nodes": nodes}


def test_jitter_band_lowest_lock_point_in_either_order():
    # bands 0 and 3 lock outside the window, bands 1 and 2 at 0.50 V and 0.70 V
    for locks, band in (((0.2, 0.50, 0.70, 0.95), 1), ((0.2, 0.70, 0.50, 0.95), 2)):
        loop = stepped_loop(locks)
        found, v, bw = dll_model.jitter_band(loop, 1 / T1)
        assert found == band
        assert v == pytest.approx(0.50, abs=2e-3)
        assert bw == pytest.approx(
            dll_model.bandwidth_hz(dll_model.cycle_gain(loop, band, v), 1 / T1), rel=1e-12, abs=0)


def test_jitter_band_none_locks_fails():
    with pytest.raises(dll_model.ModelError):
        dll_model.jitter_band(stepped_loop((0.2, 0.2, 0.95, 0.95)), 1 / T1)


def test_random_jitter_adds_the_bias_and_every_kicked_source():
    p = params()
    # the points' excess 1, 4 and 9 times the first's, so a wrong pick shows
    p["noise"]["points"] = [dict(stepped_point(9.9e-23 * k ** 2), vctrl=v)
                            for k, v in ((1, 0.4), (2, 0.6), (3, 0.8))]
    loop = dll_model.Loop.from_params(p)
    total, shares, band = dll_model.random_jitter_s(loop, kick_tables(2))
    assert band == 2
    assert sorted(shares) == sorted(dll_model.JITTER_SOURCES)
    # the bias at the point nearest 0.42 V, with band 2's bandwidth, over a whole period
    _, v, bw = dll_model.jitter_band(loop)
    assert v == pytest.approx(0.42, abs=2e-3)
    assert shares["bias"] == pytest.approx(noise.bias_jitter(p["noise"]["points"][0], 2e-9, bw),
                                           rel=1e-9, abs=0)
    assert shares["stage"] == pytest.approx(0.2e-12 * IN_BAND, rel=1e-9, abs=0)
    assert total == pytest.approx(math.hypot(shares["bias"], 0.3e-12 * IN_BAND), rel=1e-9, abs=0)


def test_random_jitter_of_kicks_in_another_band_fails():
    p = params()
    p["noise"]["points"] = [flat_point(v, 20e-6, 2e-12) for v in (0.4, 0.6, 0.8)]
    loop = dll_model.Loop.from_params(p)
    for tables in (kick_tables(3), kick_tables(2, fref=600e6)):
        with pytest.raises(dll_model.ModelError):
            dll_model.random_jitter_s(loop, tables)
    p["isf"] = kick_tables(1)
    with pytest.raises(dll_model.ModelError):
        dll_model.figures(p)


def test_random_jitter_without_bias_spectra_fails():
    loop = dll_model.Loop.from_params(params())
    with pytest.raises(dll_model.ModelError):
        dll_model.random_jitter_s(loop, kick_tables(2))
