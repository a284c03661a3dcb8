# ==============================================================================
# test_model_lock.py     Model's lock test on the checker's windows
# ==============================================================================

import json

import numpy as np
import pytest

from model import agree, characterise, dll_model, tb_tables

PS = 1e-12
LEAD = 100 * PS
LAG = 150 * PS
WINDOWS = {"mhz": [400.0, 500.0, 600.0], "lead_s": [120 * PS, 100 * PS, 80 * PS],
           "lag_s": [160 * PS, 140 * PS, 120 * PS]}


def params(checker=WINDOWS):
    """Bands with 1/D = (0.3 GHz + 1 GHz/V x vctrl) / 1.2^band, a flat pump."""
    v = np.linspace(0.30, 0.90, 7)
    bands = {str(b): {"vctrl": v.tolist(), "delay": (1.2 ** b / (0.3e9 + 1e9 * v)).tolist()}
             for b in range(4)}
    pv = np.linspace(0.2, 1.0, 9)
    p = {"vdd": 1.2, "bands": bands, "c_vctrl": 1.6e-12,
         "pump": {"vctrl": pv.tolist(), "i_up": [40e-6] * 9, "i_dn": [40e-6] * 9},
         "wake": {"rx_s": 10e-9, "line_s": 25e-9, "prechg_s": 25e-9, "pump_s": 1e-9}}
    if checker is not None:
        p["checker"] = checker
    return p


# ------------------------------------------------------------------------------
# Pass test
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error_ps, inside", [
    (-99, True), (-101, False), (149, True), (151, False),
    # inside the lag window but past the lead window, and the other way round
    (-120, False), (120, True), (0, True),
])
def test_pass_inside_each_window(error_ps, inside):
    assert dll_model.passes(error_ps * PS, LEAD, LAG) is inside


def test_pass_edges_count_as_inside():
    assert dll_model.passes(-LEAD, LEAD, LAG)
    assert dll_model.passes(LAG, LEAD, LAG)


@pytest.mark.parametrize("lead, lag", [(0.0, LAG), (LEAD, 0.0), (-LEAD, LAG), (LEAD, float("nan"))])
def test_pass_without_a_window_fails(lead, lag):
    with pytest.raises(dll_model.ModelError):
        dll_model.passes(0.0, lead, lag)


def test_window_by_frequency_known():
    loop = dll_model.Loop.from_params(params())
    lead, lag = loop.checker_window(1 / 550e6)
    assert lead == pytest.approx(90 * PS, rel=1e-9)
    assert lag == pytest.approx(130 * PS, rel=1e-9)
    assert loop.checker_window(1 / 400e6) == pytest.approx((120 * PS, 160 * PS), rel=1e-9)
    # held at the ends of the table
    assert loop.checker_window(1 / 700e6) == pytest.approx((80 * PS, 120 * PS), rel=1e-9)
    assert loop.checker_window(1 / 300e6) == pytest.approx((120 * PS, 160 * PS), rel=1e-9)


def test_window_sides_not_swapped_in_either_order():
    swapped = dict(WINDOWS, lead_s=WINDOWS["lag_s"], lag_s=WINDOWS["lead_s"])
    lead, lag = dll_model.Loop.from_params(params()).checker_window(1 / 500e6)
    assert (lead, lag) == pytest.approx((100 * PS, 140 * PS), rel=1e-9)
    lead, lag = dll_model.Loop.from_params(params(swapped)).checker_window(1 / 500e6)
    assert (lead, lag) == pytest.approx((140 * PS, 100 * PS), rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "empty", "no-lag", "short-lag", "falling", "in-ps",
                                    "zero", "nan"])
def test_missing_or_garbled_windows_fail(damage):
    checker = json.loads(json.dumps(WINDOWS))
    if damage == "missing":
        checker = None
    elif damage == "empty":
        checker = {}
    elif damage == "no-lag":
        del checker["lag_s"]
    elif damage == "short-lag":
        checker["lag_s"] = checker["lag_s"][:2]
    elif damage == "falling":
        checker["mhz"] = checker["mhz"][::-1]
    elif damage == "in-ps":
        checker["lead_s"] = [120.0, 100.0, 80.0]
    elif damage == "zero":
        checker["lag_s"][1] = 0.0
    else:
        checker["lead_s"][2] = float("nan")
    with pytest.raises(dll_model.ModelError):
        dll_model.Loop.from_params(params(checker))


# ------------------------------------------------------------------------------
# Lock as dll_ctrl sets it
# ------------------------------------------------------------------------------

def errors_ps(*outside, size=60, value=200):
    """Zero error but at the given comparisons, where it is value ps."""
    e = np.zeros(size)
    e[list(outside)] = value
    return e * PS


def test_lock_inside_from_the_first_comparison():
    # clk_div samples comparisons 1, 2 and 5, 6, and lock follows two edges later
    assert dll_model.lock_cycles(errors_ps(), LEAD, LAG) == 16


def test_lock_after_a_late_start_known():
    # comparisons 0 to 4 outside: samples at clk_div edges 2 and 3 pass, lock on edge 5
    assert dll_model.lock_cycles(errors_ps(0, 1, 2, 3, 4), LEAD, LAG) == 20


def test_lock_needs_two_samples_in_a_row():
    # comparison 9 is read on clk_div edge 3, so edges 2 and 4 pass alone
    assert dll_model.lock_cycles(errors_ps(0, 1, 2, 3, 4, 9), LEAD, LAG) == 28
    # comparison 8 falls between two samples and is never read
    assert dll_model.lock_cycles(errors_ps(0, 1, 2, 3, 4, 8), LEAD, LAG) == 20


def test_lock_reads_lead_and_lag_by_sign():
    late = np.full(60, 120 * PS)
    assert dll_model.lock_cycles(late, LEAD, LAG) == 16
    assert dll_model.lock_cycles(-late, LEAD, LAG) is None
    assert dll_model.lock_cycles(-late, LAG, LEAD) == 16
    assert dll_model.lock_cycles(late, LAG, LEAD) is None


def test_no_lock_in_too_few_comparisons():
    assert dll_model.lock_cycles(errors_ps(size=6), LEAD, LAG) is None
    assert dll_model.lock_cycles(errors_ps(size=7), LEAD, LAG) == 16


def start_55ps_late(checker=WINDOWS):
    """Band 1 starts 55 ps late at 0.6 V and 500 MHz, and each cycle halves the error."""
    p = params(checker)
    v = np.linspace(0.30, 0.90, 7)
    # 0.5 ns/V x 1.6 mA / 1.6 pF = 0.5 of the error corrected a cycle
    p["bands"]["1"]["delay"] = (2.055e-9 - 0.5e-9 * (v - 0.6)).tolist()
    p["pump"]["i_up"] = p["pump"]["i_dn"] = [1.6e-3] * 9
    return dll_model.Loop.from_params(p)


def test_acquire_uses_the_window_at_its_frequency():
    waits = dll_model.logic_waits()
    assert dll_model.acquire(start_55ps_late(), 1, 0.6, 2e-9, waits) == 16
    # 55, 27.5, 13.8, 6.9 ps: inside 10 ps from comparison 3, read on clk_div edges 2 and 3
    narrow = dict(WINDOWS, lag_s=[10 * PS] * 3)
    assert dll_model.acquire(start_55ps_late(narrow), 1, 0.6, 2e-9, waits) == 20
    # the window at 400 MHz is not taken at 500 MHz
    at_400 = {"mhz": [400.0, 500.0], "lead_s": [100 * PS] * 2, "lag_s": [140 * PS, 10 * PS]}
    assert dll_model.acquire(start_55ps_late(at_400), 1, 0.6, 2e-9, waits) == 20


def test_acquire_past_the_timeout_fails():
    # inside 1 ps from comparison 6, so lock on clk_div edge 6, 24 cycles after arming
    tight = dict(WINDOWS, lead_s=[1 * PS] * 3, lag_s=[1 * PS] * 3)
    waits = dll_model.logic_waits()
    assert dll_model.acquire(start_55ps_late(tight), 1, 0.6, 2e-9, dict(waits, TIMEOUT=7)) == 24
    assert dll_model.acquire(start_55ps_late(tight), 1, 0.6, 2e-9, dict(waits, TIMEOUT=6)) is None


# ------------------------------------------------------------------------------
# Windows through the tables
# ------------------------------------------------------------------------------

def test_windows_from_the_checker_figures():
    found = {"lead_600_ps": 80.0, "lag_600_ps": 120.0, "lead_500_ps": 100.0,
             "lag_500_ps": 140.0, "lead_400_ps": 120.0, "lag_400_ps": 160.0,
             "lead_window_ps": 80.0, "lag_window_ps": 120.0, "missed_flags": 0}
    table = characterise.windows_from_figures(found)
    assert table["mhz"] == [400.0, 500.0, 600.0]
    assert table["lead_s"] == pytest.approx(WINDOWS["lead_s"], rel=1e-12)
    assert table["lag_s"] == pytest.approx(WINDOWS["lag_s"], rel=1e-12)


@pytest.mark.parametrize("name, value", [("lag_500_ps", None), ("lead_400_ps", 0.0),
                                         ("lag_600_ps", float("nan"))])
def test_windows_missing_or_below_the_ladder_fail(name, value):
    found = {f"{side}_{mhz}_ps": 100.0 for side in ("lead", "lag") for mhz in (400, 500, 600)}
    if value is None:
        del found[name]
    else:
        found[name] = value
    with pytest.raises(characterise.CharacteriseError):
        characterise.windows_from_figures(found)


def test_step_model_keeps_the_committed_windows():
    committed = dll_model.Loop.from_params(params())
    curve = params()["bands"]["1"]
    model, _ = agree.step_model(committed, 1, curve, 1.2, params()["pump"], 1.6e-12,
                                1 / 0.75e9, 1 / 0.78e9)
    assert model.checker == committed.checker


def test_logic_tables_carry_the_windows_in_ns():
    corner = tb_tables.corner_tables(dict(params(), corner="tt"))
    assert corner["chk_mhz"].tolist() == [400.0, 500.0, 600.0]
    assert corner["lead"] == pytest.approx([0.12, 0.10, 0.08], rel=1e-9)
    assert corner["lag"] == pytest.approx([0.16, 0.14, 0.12], rel=1e-9)
    text = tb_tables.render([corner], ["made-up"])
    assert "localparam int NW = 3;" in text
    assert "function automatic real CHK_LEAD(input int i);\n    case (i)\n        0: return 0.12;" in text
    assert "function automatic real CHK_LAG(input int i);\n    case (i)\n        0: return 0.16;" in text


def test_logic_tables_without_windows_fail():
    with pytest.raises(dll_model.ModelError):
        tb_tables.corner_tables(dict(params(checker=None), corner="tt"))
