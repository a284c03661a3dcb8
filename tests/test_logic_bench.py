# ==============================================================================
# test_logic_bench.py    Figures of the logic bench's output
# ==============================================================================

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic
from model import tb_tables


def test_figures_read():
    text = "FAIL x: no lock\ncases = 12\nfailures = 1\nunknown_outputs = 0\n"
    assert logic.parse(text) == {"cases": 12, "failures": 1, "unknown_outputs": 0}


def test_missing_figure_fails():
    with pytest.raises(logic.LogicError, match="unknown_outputs"):
        logic.parse("cases = 12\nfailures = 0\n")


def test_repeated_figure_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse("cases = 1\ncases = 2\nfailures = 0\nunknown_outputs = 0\n")


def test_garbled_figure_is_not_read():
    with pytest.raises(logic.LogicError):
        logic.parse("cases = twelve\nfailures = 0\nunknown_outputs = 0\n")


# ------------------------------------------------------------------------------
# Planted bug in a copy of the sources
# ------------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"


def copy_sources(tmp_path, patch=None):
    root = tmp_path / "src"
    for folder in ("rtl", "tb"):
        shutil.copytree(logic.ROOT / folder, root / folder)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=root, check=True)
    return root


def failed_cases(text):
    return {line.split()[1].rstrip(":") for line in text.splitlines() if line.startswith("FAIL ")}


def test_sources_pass(tmp_path):
    out = logic.run(tmp_path / "run", copy_sources(tmp_path))
    assert logic.parse(out) == {"cases": 13, "failures": 0, "unknown_outputs": 0}
    assert "case standby_wake pass" in out
    assert "case wake_400_to_600 pass" in out
    assert "case top_inside_offset pass" in out
    assert "search top_inside_offset: band 0 kept" in out


def test_without_wake_path_standby_cases_fail(tmp_path):
    out = logic.run(tmp_path / "run", copy_sources(tmp_path, "logic_no_wake_path.patch"))
    figures = logic.parse(out)
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0
    assert failed_cases(out) == {"standby_wake", "wake_400_to_600"}
    for case in ("standby_wake", "wake_400_to_600"):
        assert f"FAIL {case}: reference receiver not enabled within 10 ps of standby falling" in out
        assert f"FAIL {case}: clk_div did not restart within ten periods" in out
        assert f"FAIL {case}: no lock" in out
        assert f"wake {case}: relock" not in out
    # clk_div stopped in standby as it should, so that check holds
    assert "clk_div ran in standby" not in out


def test_top_test_at_0p7_vdd_sets_cal_fail(tmp_path):
    out = logic.run(tmp_path / "run", copy_sources(tmp_path, "logic_top_at_0p7_vdd.patch"))
    figures = logic.parse(out)
    assert figures["cases"] == 13
    assert figures["unknown_outputs"] == 0
    assert failed_cases(out) == {"top_inside_offset"}
    assert "FAIL top_inside_offset: cal_fail set" in out
    assert "FAIL top_inside_offset: no lock" in out
    # the case's own premise on the tables still holds
    assert "band 0 at 0.7 vdd not early by less than the offset" not in out
    assert "band 0 at 0.9 vdd not early by more than the offset" not in out


def test_missing_corner_tables_fail(tmp_path):
    root = copy_sources(tmp_path)
    params = [json.loads((logic.ROOT / "model" / "params" / f"{c}.json").read_text()) for c in ("tt", "ff")]
    text = tb_tables.render([tb_tables.corner_tables(p) for p in params], ["tt.json", "ff.json"])
    (root / "tb" / "loop_tables.svh").write_text(text)
    out = logic.run(tmp_path / "run", root)
    assert "FAIL top_inside_offset: no loop tables for corner ss" in out
    assert logic.parse(out)["failures"] > 0


# ------------------------------------------------------------------------------
# Loop model alone
# ------------------------------------------------------------------------------

def probe(tmp_path):
    folder = tmp_path / "probe"
    folder.mkdir()
    build = subprocess.run(["iverilog", "-g2012", "-I", str(logic.ROOT / "tb"), "-o", str(folder / "probe.vvp"),
                            str(logic.ROOT / "tb" / "loop_model.sv"), str(CASES / "loop_model_probe.sv")],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stderr
    sim = subprocess.run(["vvp", "-n", str(folder / "probe.vvp")], capture_output=True, text=True, timeout=60)
    assert sim.returncode == 0, sim.stderr
    return sim.stdout.splitlines()


def test_loop_model_corner_by_name(tmp_path):
    lines = probe(tmp_path)
    assert {"index tt 0", "index ss 2", "index xx -1"} <= set(lines)


def test_loop_model_top_precharge_and_offset(tmp_path):
    lines = probe(tmp_path)
    top = [float(line.split()[1]) for line in lines if line.startswith("top ")]
    assert top == [pytest.approx(0.9 * 1.14, abs=1e-6)]
    # 10 ps late, 25 ps early and 75 ps early against an offset of 50 ps
    trials = [line.split() for line in lines if line.startswith("early ")]
    assert [float(t[1]) for t in trials] == pytest.approx([-0.010, 0.025, 0.075], abs=1e-9)
    assert [t[2] for t in trials] == ["0", "0", "1"]
    assert all(float(t[3]) == pytest.approx(1.026, abs=1e-6) for t in trials)
