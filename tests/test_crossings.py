# ==============================================================================
# test_crossings.py      Corner headers, figures and rows of the crossings
# ==============================================================================

import json
from pathlib import Path

import pytest

from benches import crossings

CASES  = Path(__file__).resolve().parent / "cases"
TT_OUT = (CASES / "crossings_range_tt.out").read_text()
LOST   = (CASES / "crossings_range_lost_edge.err").read_text()


def run_folder(path, stdout="", stderr="", returncode=0, timed_out=False, name="slow_cold"):
    path.mkdir(parents=True, exist_ok=True)
    (path / "stdout.txt").write_text(stdout)
    (path / "stderr.txt").write_text(stderr)
    (path / "status.json").write_text(json.dumps({
        "crossing": name, "command": f"SIGNOFF_CORNER={name} python3 -m benches.range",
        "made_by": "commit 1234567", "returncode": returncode, "timed_out": timed_out,
        "cpu_minutes": 3.5, "wall_minutes": 4.0}))
    return path


# ------------------------------------------------------------------------------
# Corner headers
# ------------------------------------------------------------------------------
def test_header_of_ss_settings_is_signoffs_ss_header():
    text = crossings.header("ss", process="ss", passives="wcs", vdd=1.14, temp=125, models="/m")
    assert text == (
        "* ss\n"
        ".lib /m/cornerMOSlv.lib mos_ss\n"
        ".lib /m/cornerMOShv.lib mos_ss\n"
        ".lib /m/cornerRES.lib res_wcs\n"
        ".lib /m/cornerCAP.lib cap_wcs\n"
        ".lib /m/cornerHBT.lib hbt_wcs\n"
        ".lib /m/cornerDIO.lib dio_ss\n"
        ".include /m/sg13g2_bondpad.lib\n"
        ".option seed=1 \n"
        ".temp 125\n"
        ".param vdd=1.14\n"
        ".param fref_mhz=500\n"
        ".param vddd=1.14\n")


def test_crossing_headers_take_transistors_and_passives_apart():
    text = crossings.header("fast_hot_low", models="/m", **crossings.CROSSINGS["fast_hot_low"])
    assert "cornerMOSlv.lib mos_ff\n" in text and "cornerDIO.lib dio_ff\n" in text
    assert "res_bcs\n" in text and "cap_bcs\n" in text and "hbt_bcs\n" in text
    assert ".temp 125\n" in text and ".param vdd=1.14\n" in text
    text = crossings.header("ss_bcs", models="/m", **crossings.CROSSINGS["ss_bcs"])
    assert "mos_ss\n" in text and "res_bcs\n" in text and "_wcs" not in text


def test_crossing_settings():
    assert crossings.CROSSINGS == {
        "slow_cold":    dict(process="ss", passives="wcs", vdd=1.14, temp=-40),
        "fast_hot_low": dict(process="ff", passives="bcs", vdd=1.14, temp=125),
        "ss_bcs":       dict(process="ss", passives="bcs", vdd=1.14, temp=125),
        "ff_wcs":       dict(process="ff", passives="wcs", vdd=1.26, temp=-40),
    }


def test_environment_hands_the_crossing_to_the_bench(tmp_path):
    env = crossings.environment("ff_wcs", crossings.CROSSINGS["ff_wcs"], tmp_path)
    assert env["SIGNOFF_VDD"] == "1.26" and env["SIGNOFF_TEMP"] == "-40"
    assert env["SIGNOFF_PROCESS"] == "ff" and env["SIGNOFF_CORNER"] == "ff_wcs"
    assert env["SIGNOFF_HEADER"] == str(tmp_path / "header.spice")
    assert env["SIGNOFF_NETLIST"] == str(tmp_path / "cells.spice")
    assert "SIGNOFF_DIR" not in env


def test_bench_cells_are_signoffs():
    assert crossings.bench_cells() == ["dll_rx", "dll_pfd", "dll_cp", "dll_vcdl",
                                       "dll_spine_drv", "dll_spine"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_figures_known_answer():
    figures, complaints = crossings.parse_figures(TT_OUT)
    assert complaints == []
    assert figures["fmax_mhz"] == 828.939
    assert figures["fmin_mhz"] == 302.477
    assert figures["overlap_pct"] == 90.6061
    assert figures["margin_top_mv"] == 325.237
    assert figures["margin_bottom_mv"] == 135.204
    assert figures["reach_ratio"] == 0.890799
    assert figures["vmid_room_ps"] == 1264.67
    assert figures["vmid_delay_band"] == 3
    assert figures["vmid_delay_max_ns"] == 2.06866


@pytest.mark.parametrize("line", ["fmax_mhz = 8x28.9", "fmax_mhz = nan", "fmax_mhz = ",
                                  "fmax_mhz = inf"])
def test_garbled_figure_is_not_read(line):
    text = TT_OUT.replace("fmax_mhz = 828.939", line)
    figures, complaints = crossings.parse_figures(text)
    assert "fmax_mhz" not in figures
    assert any(c.startswith("fmax_mhz garbled") for c in complaints)


def test_missing_figure_is_named():
    text = TT_OUT.replace("vmid_room_ps = 1264.67\n", "")
    figures, complaints = crossings.parse_figures(text)
    assert "vmid_room_ps" not in figures
    assert complaints == ["vmid_room_ps missing"]


def test_figure_printed_twice_unlike_is_not_read():
    figures, complaints = crossings.parse_figures(TT_OUT + "margin_top_mv = -12.5\n")
    assert "margin_top_mv" not in figures
    assert complaints == ["margin_top_mv printed twice (325.237, -12.5)"]


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def test_rows_from_the_configuration():
    found = {row["name"]: row for row in crossings.rows()}
    assert set(found) == {"range_low", "range_high", "band_overlap", "range_fast_margin",
                          "range_slow_margin", "band_reach", "two_period_bound"}
    assert (found["range_high"]["figure"], found["range_high"]["min"]) == ("fmax_mhz", 600)
    assert (found["range_low"]["figure"], found["range_low"]["max"]) == ("fmin_mhz", 400)
    assert found["two_period_bound"]["min"] == 510
    assert found["band_reach"]["max"] == 1
    assert found["range_fast_margin"]["min"] == 50
    assert found["range_low"]["source"] == "specification"
    assert found["two_period_bound"]["source"] == "project"


def test_judge_a_lower_bound_both_ways():
    row = dict(name="range_high", figure="fmax_mhz", min=600, max=None, unit="MHz")
    assert crossings.judge(row, {"fmax_mhz": 573.0}) == (False, 27.0)
    assert crossings.judge(row, {"fmax_mhz": 627.0}) == (True, -27.0)


def test_judge_an_upper_bound_both_ways():
    row = dict(name="range_low", figure="fmin_mhz", min=None, max=400, unit="MHz")
    met, short = crossings.judge(row, {"fmin_mhz": 435.7})
    assert not met and short == pytest.approx(35.7)
    met, short = crossings.judge(row, {"fmin_mhz": 364.3})
    assert met and short == pytest.approx(-35.7)


def test_judge_a_negative_margin():
    row = dict(name="range_fast_margin", figure="margin_top_mv", min=50, max=None, unit="mV")
    met, short = crossings.judge(row, {"margin_top_mv": -49.5})
    assert not met and short == pytest.approx(99.5)


def test_figure_not_read_is_never_met():
    row = dict(name="band_reach", figure="reach_ratio", min=None, max=1, unit="")
    assert crossings.judge(row, {}) == (False, None)


# ------------------------------------------------------------------------------
# Outcome of a run folder
# ------------------------------------------------------------------------------
def test_tt_figures_pass_every_row(tmp_path):
    result = crossings.outcome(run_folder(tmp_path, stdout=TT_OUT), crossings.rows())
    assert result["passed"] and result["failures"] == []


def test_missed_row_fails_the_crossing(tmp_path):
    text = TT_OUT.replace("fmax_mhz = 828.939", "fmax_mhz = 573")
    result = crossings.outcome(run_folder(tmp_path, stdout=text), crossings.rows())
    assert not result["passed"]
    assert result["failures"] == ["missed range_high"]


def test_garbled_figure_fails_the_crossing(tmp_path):
    text = TT_OUT.replace("reach_ratio = 0.890799", "reach_ratio = 0.89.07")
    result = crossings.outcome(run_folder(tmp_path, stdout=text), crossings.rows())
    assert not result["passed"]
    assert "reach_ratio garbled ('0.89.07')" in result["failures"]
    assert result["verdicts"]["band_reach"] == (False, None)


def test_failed_bench_is_recorded_with_its_reason(tmp_path):
    folder = run_folder(tmp_path, stderr=LOST, returncode=1)
    result = crossings.outcome(folder, crossings.rows())
    assert not result["passed"]
    assert result["failures"] == ["bench exited 1: range bench failed: band 3: 3 arrivals "
                                  "for 4 line edges, so the line lost an edge or held one "
                                  "past the window"]
    assert all(verdict == (False, None) for verdict in result["verdicts"].values())


def test_failed_bench_with_figures_is_still_failed(tmp_path):
    folder = run_folder(tmp_path, stdout=TT_OUT, stderr="Traceback\nKeyError: 'x'\n", returncode=1)
    result = crossings.outcome(folder, crossings.rows())
    assert not result["passed"]
    assert result["failures"][0] == "bench exited 1: KeyError: 'x'"


def test_time_out_is_a_failure(tmp_path):
    folder = run_folder(tmp_path, stdout="", returncode=-9, timed_out=True)
    result = crossings.outcome(folder, crossings.rows())
    assert not result["passed"] and result["failures"][0].startswith("ran past")


def test_folder_without_a_run_is_a_failure(tmp_path):
    result = crossings.outcome(tmp_path / "never_run", crossings.rows())
    assert not result["passed"] and result["failures"] == ["no record of the run"]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def test_table_records_passes_and_failures(tmp_path):
    run_folder(tmp_path / "slow_cold", stderr=LOST, returncode=1)
    run_folder(tmp_path / "fast_hot_low", name="fast_hot_low",
               stdout=TT_OUT.replace("fmin_mhz = 302.477", "fmin_mhz = 435.7"))
    run_folder(tmp_path / "ss_bcs", name="ss_bcs", stdout=TT_OUT)
    path = tmp_path / "crossings.md"
    outcomes = crossings.record(list(crossings.CROSSINGS), tmp_path, path)
    text = path.read_text()

    assert [o["passed"] for o in outcomes.values()] == [False, False, True, False]
    assert "generated by benches/crossings.py" in text
    assert "commit 1234567" in text
    assert "| range_low | specification | fmin_mhz | 400 MHz or less | failed, not measured " \
           "| missed by 35.7 MHz | met by 97.5 MHz | failed, not measured |" in text
    assert "| Highest frequency, band 0 at the window top (MHz) | not read | 828.9 | 828.9 " \
           "| not read |" in text
    assert "| slow_cold | failed | 3.50 | 4.0 | bench exited 1: range bench failed: band 3" in text
    assert "| ff_wcs | failed |  |  | no record of the run |" in text
    assert "SIGNOFF_CORNER=ss_bcs python3 -m benches.range" in text
