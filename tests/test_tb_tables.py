# ==============================================================================
# test_tb_tables.py      Loop tables written for the logic bench
# ==============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from model import tb_tables


def made_up(corner, vdd):
    """Bands with D = 1.2^band / (0.3 + vctrl) ns up to 0.9 vdd, a flat pump."""
    v = np.append(np.round(np.linspace(0.30, vdd - 0.30, 7), 3), round(0.9 * vdd, 3))
    bands = {str(b): {"vctrl": v.tolist(), "delay": (1.2 ** b * 1e-9 / (0.3 + v)).tolist()}
             for b in range(4)}
    pump_v = np.linspace(0.2, vdd - 0.2, 30)
    return {"corner": corner, "vdd": vdd, "bands": bands, "c_vctrl": 1.6e-12,
            "pump": {"vctrl": pump_v.tolist(), "i_up": [40e-6] * 30, "i_dn": [40e-6] * 30},
            "checker": {"mhz": [400.0, 500.0, 600.0], "lead_s": [120e-12, 100e-12, 80e-12],
                        "lag_s": [160e-12, 140e-12, 120e-12]}}


def render(*params):
    return tb_tables.render([tb_tables.corner_tables(p) for p in params], ["made-up"])


def test_counts_and_corner_names():
    text = render(made_up("tt", 1.2), made_up("ff", 1.26), made_up("ss", 1.14))
    assert "localparam int NC = 3;" in text
    assert "localparam int NV = 8;" in text
    assert "function automatic string CORNER_NAME(input int i);" in text
    for i, name in enumerate(("tt", "ff", "ss")):
        assert f'        {i}: return "{name}";' in text
    # ss is the third corner, and its last point is 0.9 vdd
    assert "        23: return 1.026;" in text


def test_delays_known_answer():
    t = tb_tables.corner_tables(made_up("ss", 1.14))
    assert t["v"][-1] == pytest.approx(1.026)
    assert t["d"][0][-1] == pytest.approx(1 / 1.326, rel=1e-9)
    assert t["d"][3][0] == pytest.approx(1.728 / 0.6, rel=1e-9)


def test_corner_without_a_name_fails():
    p = made_up("tt", 1.2)
    del p["corner"]
    with pytest.raises(ValueError, match="name"):
        render(made_up("ss", 1.14), p)


def test_repeated_corner_name_fails():
    with pytest.raises(ValueError, match="name"):
        render(made_up("tt", 1.2), made_up("ff", 1.26), made_up("tt", 1.14))


def test_falling_vctrl_fails():
    p = made_up("ss", 1.14)
    band = p["bands"]["2"]
    band["vctrl"] = band["vctrl"][::-1]
    band["delay"] = band["delay"][::-1]
    with pytest.raises(ValueError, match="rising"):
        tb_tables.corner_tables(p)
    p = made_up("ss", 1.14)
    p["bands"]["1"]["vctrl"][4], p["bands"]["1"]["vctrl"][5] = p["bands"]["1"]["vctrl"][5], p["bands"]["1"]["vctrl"][4]
    with pytest.raises(ValueError, match="rising"):
        tb_tables.corner_tables(p)


def test_garbled_delay_fails():
    p = made_up("tt", 1.2)
    p["bands"]["0"]["delay"][2] = float("nan")
    with pytest.raises(ValueError):
        tb_tables.corner_tables(p)


def test_committed_tables_are_current():
    root = Path(__file__).resolve().parent.parent
    sources = [f"model/params/{corner}.json" for corner in ("tt", "ff", "ss")]
    params = [json.loads((root / source).read_text()) for source in sources]
    for corner, p in zip(("tt", "ff", "ss"), params):
        t = tb_tables.corner_tables(p)
        assert t["name"] == corner
        assert t["v"][-1] == pytest.approx(0.9 * p["vdd"], abs=1e-6)
    text = tb_tables.render([tb_tables.corner_tables(p) for p in params], sources)
    assert text == (root / "tb" / "loop_tables.svh").read_text()
