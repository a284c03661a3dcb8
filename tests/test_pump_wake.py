# ==============================================================================
# test_pump_wake.py      Pump wake deck on stand-in pump legs
# ==============================================================================

import math
import re

import pytest

from benches import spicekit
from model import dll_model

DECK = spicekit.ROOT / "benches" / "pump_wake.sp"
WAKE_DECK = spicekit.ROOT / "benches" / "model_wake_pump.sp"

# A leg's current ramps from zero at the line's enable to 100 uA/V x vctrl over
# tr_up with up held on, or tr_dn with dn held on, and then holds.
STAND_IN = """.subckt pump_leg vctrl line_en cp_en up upb dn dnb vdd vss
bleg vctrl vss i = 1e-4 * v(vctrl) * min(1, max(0, (time - {t_line}) / (v(up) > 0.6 ? {tr_up} : {tr_dn})))
.ends pump_leg"""


def param(text, name):
    found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, flags=re.M)
    if not found:
        raise KeyError(name)
    return found.group(1)


def stand_in_deck(tr_up, tr_dn, fref_mhz=600.0, t_stop=None):
    title, body = DECK.read_text().split("\n", 1)
    body, count = re.subn(r"(?ms)^\.subckt pump_leg.*?^\.ends pump_leg", lambda _: STAND_IN, body)
    assert count == 1
    if t_stop is not None:
        body, count = re.subn(r"(?m)^\.param t_stop\s*=.*$", f".param t_stop = {t_stop}", body)
        assert count == 1
    head = (f".param vdd = 1.2\n.param fref_mhz = {fref_mhz}\n"
            f".param tr_up = {tr_up}\n.param tr_dn = {tr_dn}\n")
    return f"{title}\n{head}{body}"


def run(tmp_path, *args, **kwargs):
    # one folder a run, so that each run keeps its own log
    folder = tmp_path / f"run{len(list(tmp_path.glob('run*')))}"
    log = spicekit.run(stand_in_deck(*args, **kwargs), folder, "pump_wake")
    return spicekit.measures(log)


def no_pass(tmp_path, *args, **kwargs):
    """True if the run fails or prints no wake_error_pct within the row's 10%."""
    try:
        found = run(tmp_path, *args, **kwargs)
    except spicekit.SimulationError:
        return True
    return not found.get("wake_error_pct", math.nan) <= 10


# ------------------------------------------------------------------------------
# Waits
# ------------------------------------------------------------------------------

def test_waits_follow_dll_ctrl():
    waits = dll_model.logic_waits()
    for deck in (DECK, WAKE_DECK):
        assert int(param(deck.read_text(), "wake_wait")) == waits["BIAS_WAIT"] - waits["PUMP_WAIT"]
    assert int(param(DECK.read_text(), "pump_wait")) == waits["PUMP_WAIT"]


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def test_error_at_arming_known(tmp_path):
    # dll_ctrl arms six clk_div after line_en, 40 ns at 600 MHz
    found = run(tmp_path, "50n", "80n")
    assert found["arm_ns"] == pytest.approx(40, abs=1e-6)
    for leg in ("lu", "mu", "tu"):
        assert found[f"e_{leg}"] == pytest.approx(20, abs=0.1)
    for leg in ("ld", "md", "td"):
        assert found[f"e_{leg}"] == pytest.approx(50, abs=0.1)
    assert found["wake_error_pct"] == pytest.approx(50, abs=0.1)
    assert found["up_mid_ua"] == pytest.approx(60, rel=1e-3)


def test_worst_leg_in_either_order(tmp_path):
    found = run(tmp_path, "80n", "50n")
    assert found["e_mu"] == pytest.approx(50, abs=0.1)
    assert found["e_md"] == pytest.approx(20, abs=0.1)
    assert found["wake_error_pct"] == pytest.approx(50, abs=0.1)


def test_arming_follows_the_reference(tmp_path):
    # at 400 MHz dll_ctrl arms 60 ns after line_en
    found = run(tmp_path, "80n", "50n", fref_mhz=400.0)
    assert found["arm_ns"] == pytest.approx(60, abs=1e-6)
    assert found["wake_error_pct"] == pytest.approx(25, abs=0.1)


def test_started_pump_reads_small(tmp_path):
    found = run(tmp_path, "10n", "10n")
    assert found["wake_error_pct"] == pytest.approx(0, abs=0.01)


def test_record_short_of_the_settled_window_fails(tmp_path):
    # ngspice averages an interval past the run's end to zero
    assert no_pass(tmp_path, "50n", "80n", t_stop="200n")


def test_dead_pump_fails(tmp_path):
    # a negative ramp time holds every leg at zero current
    assert no_pass(tmp_path, "-1", "-1")
    assert no_pass(tmp_path, "-1", "10n")
