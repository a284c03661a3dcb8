# ==============================================================================
# test_arming.py         Re-arming from a running line, on transistors
# ==============================================================================

import json

import pytest

from benches import loop


# At 600 MHz a start 1.3 periods late (2.17 ns) and lock at one period fall in
# one band at tt. Longer delays lie where the line holds more than one edge and
# its open-loop table is no longer clean. No jitter is judged here, so the run
# takes the coarser step of frequency runs.
FREF_MHZ = 600.0
PERIOD_PS = 1e6 / FREF_MHZ
STEPS = 50


@pytest.fixture(scope="module")
def rearm_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rearm")
    figures = loop.run("tt", FREF_MHZ, folder, rearm=True, steps=STEPS)
    print("rearm figures: " + json.dumps(figures))
    return figures


def test_line_started_near_one_and_a_half_periods(rearm_run):
    assert rearm_run["start_error_ps"] > 0.25 * PERIOD_PS


def test_first_comparison_asks_for_a_shorter_line(rearm_run):
    assert rearm_run["first_comparison"] == 1


def test_first_correction_shortens_the_line(rearm_run):
    assert rearm_run["first_correction"] == 1


def test_settles_at_one_period(rearm_run):
    assert rearm_run["periods_final"] == 1
    assert rearm_run["locked"] == 1
