# ==============================================================================
# test_arming.py         Re-arming from a running line, on transistors
# ==============================================================================

import json

import numpy as np
import pytest

from benches import loop, spicekit


# At 600 MHz a start 1.3 periods late (2.17 ns) and lock at one period fall in
# one band at tt. Longer delays lie where the line holds more than one edge and
# its open-loop table is no longer clean. No jitter is judged here, so the run
# takes the coarser step of frequency runs.
FREF_MHZ = 600.0
PERIOD_PS = 1e6 / FREF_MHZ
STEPS = 50

# Only band 1 is tabled, the band that the table of all four picks at tt. Band 0
# has clean open-loop edges from 0.40 V up only, where it reaches 2.10 ns, short
# of the start. 80 cycles of settling keep the final window clear of the
# acquisition. The bench's --rearm option runs the whole table and the full
# settling time.
BAND = 1
SETTLE_CYCLES = 80


def band_preset(folder):
    header, cells, vdd = loop.corner_setup("tt")
    period = PERIOD_PS * 1e-12
    points = np.round(np.linspace(0.30, vdd - 0.30, 7), 3)
    delays = loop.open_band(header, cells, vdd, period, folder / "open" / f"band{BAND}",
                            points, BAND)
    good = np.isfinite(delays)
    curve = loop.refine(points[good], delays[good])
    return loop.choose_preset({BAND: curve}, period, loop.REARM_LATE * period, vdd)


@pytest.fixture(scope="module")
def rearm_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rearm")
    before = spicekit.cpu_minutes()
    band, vpreset = band_preset(folder)
    cycles = 2 * loop.EMPTY_CYCLES + 10 + SETTLE_CYCLES + loop.WINDOW_CYCLES + 2
    figures = loop.run("tt", FREF_MHZ, folder, cycles=cycles, band=band, vpreset=vpreset,
                       rearm=True, steps=STEPS)
    print("rearm figures: " + json.dumps(figures))
    print(f"rearm run: {spicekit.cpu_minutes() - before:.3g} CPU-minutes")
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
