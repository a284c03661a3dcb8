# ==============================================================================
# test_arming.py         Re-arming from a running line, on transistors
# ==============================================================================

import json

import pytest

from benches import loop


@pytest.fixture(scope="module")
def rearm_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rearm")
    figures = loop.run("tt", 500.0, folder, rearm=True)
    print("rearm figures: " + json.dumps(figures))
    return figures


def test_line_started_near_two_periods(rearm_run):
    assert rearm_run["start_error_ps"] > 0.25 * 2000


def test_first_correction_shortens_the_line(rearm_run):
    assert rearm_run["first_correction"] == 1


def test_settles_at_one_period(rearm_run):
    assert rearm_run["periods_final"] == 1
    assert rearm_run["locked"] == 1
