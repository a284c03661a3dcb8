# ==============================================================================
# test_logic_bench.py    Figures of the logic bench's output
# ==============================================================================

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
