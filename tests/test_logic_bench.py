# ==============================================================================
# test_logic_bench.py    Figures of the logic bench's output
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic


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
    assert logic.parse(out) == {"cases": 12, "failures": 0, "unknown_outputs": 0}
    assert "case standby_wake pass" in out
    assert "case wake_400_to_600 pass" in out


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
