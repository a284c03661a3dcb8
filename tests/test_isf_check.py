# ==============================================================================
# test_isf_check.py      Kick prediction and seeded-noise measures, no ngspice
# ==============================================================================

import json
import math

import numpy as np
import pytest

from model import isf_check
from model.isf_check import IsfCheckError

PERIOD = 2e-9
STEP   = 80e-12


def node(name, gamma=(1e4, 1e4, 1e4, 1e4), count=4, white=(1e-24, 2e-24, 3e-24)):
    phases = 0.5e-9 + STEP * np.arange(len(gamma))
    return {"name": name, "phase_s": phases.tolist(), "gamma_s_per_c": list(gamma),
            "instant_s": np.linspace(phases[0], phases[-1], len(white)).tolist(),
            "white_a2_hz": list(white), "white_s2": 1e-25, "count": count}


def tables(**extra):
    data = {"band": 0, "vctrl": 0.43, "fref": 500e6,
            "nodes": [node("line_rise"), node("line_fall", gamma=(-2e4, -1e4, -1e4, -2e4))]}
    data.update(extra)
    return data


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_tables_from_section_and_top_level(tmp_path):
    params = tmp_path / "tt.json"
    params.write_text(json.dumps({"vdd": 1.2, "isf": tables()}))
    assert isf_check.read_tables(params, "isf")["fref"] == 500e6
    alone = tmp_path / "isf.json"
    alone.write_text(json.dumps(tables()))
    assert isf_check.read_tables(alone)["band"] == 0


def test_tables_without_section_fail(tmp_path):
    params = tmp_path / "tt.json"
    params.write_text(json.dumps({"vdd": 1.2, "bands": {}}))
    with pytest.raises(IsfCheckError, match="no 'isf' section"):
        isf_check.read_tables(params, "isf")


def test_tables_missing_or_garbled_fail(tmp_path):
    with pytest.raises(IsfCheckError, match="no tables file"):
        isf_check.read_tables(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"band": 0, "nodes": [')
    with pytest.raises(IsfCheckError, match="not JSON"):
        isf_check.read_tables(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"band": 0, "vctrl": 0.4, "nodes": []}))
    with pytest.raises(IsfCheckError, match="fref"):
        isf_check.read_tables(partial)
    for key, value in (("fref", -5e8), ("fref", "500M"), ("vctrl", "0.43"), ("band", 4),
                       ("band", 1.0)):
        bad = tmp_path / "bad.json"
        bad.write_text(json.dumps(tables(**{key: value})))
        with pytest.raises(IsfCheckError, match=key):
            isf_check.read_tables(bad)


def test_stage_node_found_once():
    arrays, count = isf_check.stage_node(tables(), "line_fall")
    assert count == 4
    assert arrays["gamma_s_per_c"][0] == -2e4
    with pytest.raises(IsfCheckError, match="0 nodes named line_mid"):
        isf_check.stage_node(tables(), "line_mid")
    doubled = tables()
    doubled["nodes"].append(node("line_rise"))
    with pytest.raises(IsfCheckError, match="2 nodes"):
        isf_check.stage_node(doubled, "line_rise")


def test_stage_node_garbled_fails():
    lacking = tables()
    del lacking["nodes"][0]["white_a2_hz"]
    with pytest.raises(IsfCheckError, match="white_a2_hz"):
        isf_check.stage_node(lacking, "line_rise")
    words = tables()
    words["nodes"][0]["gamma_s_per_c"] = ["big", "small"]
    with pytest.raises(IsfCheckError, match="garbled"):
        isf_check.stage_node(words, "line_rise")
    for count in (0, 4.0, True):
        bad = tables()
        bad["nodes"][0]["count"] = count
        with pytest.raises(IsfCheckError, match="count"):
            isf_check.stage_node(bad, "line_rise")


# ------------------------------------------------------------------------------
# Density at the middle of the switching
# ------------------------------------------------------------------------------

def test_density_at_weighted_middle():
    phases = [1e-10, 2e-10, 3e-10, 4e-10, 5e-10]
    instants = [1e-10, 3e-10, 5e-10]
    white = [1e-24, 2e-24, 5e-24]
    early = [-3e4, -1e4, 0.0, 0.0, 0.0]
    late = early[::-1]
    assert isf_check.stage_density(phases, early, instants, white) == (1e-24, 1e-10)
    assert isf_check.stage_density(phases, late, instants, white) == (5e-24, 5e-10)
    assert isf_check.stage_density(phases, [1, 2, 9, 2, 1], instants, white) == (2e-24, 3e-10)


def test_density_garbled_fails():
    phases = [1e-10, 2e-10, 3e-10]
    with pytest.raises(IsfCheckError, match="one white density"):
        isf_check.stage_density(phases, [1, 2, 1], [1e-10, 2e-10], [1e-24])
    with pytest.raises(IsfCheckError, match="negative"):
        isf_check.stage_density(phases, [1, 2, 1], [1e-10, 2e-10], [1e-24, -1e-24])
    with pytest.raises(IsfCheckError, match="rise"):
        isf_check.stage_density(phases, [1, 2, 1], [2e-10, 1e-10], [1e-24, 1e-24])
    with pytest.raises(IsfCheckError, match="zero everywhere"):
        isf_check.stage_density(phases, [0, 0, 0], [1e-10, 2e-10], [1e-24, 1e-24])
    with pytest.raises(IsfCheckError, match="finite"):
        isf_check.stage_density(phases, [1, math.nan, 1], [1e-10, 2e-10], [1e-24, 1e-24])


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

def test_variance_of_flat_sensitivity():
    # four phases a step h apart, flat gamma, zero half a step past each end:
    # the integral of gamma squared is 3.5 h gamma^2
    h, g, s = 1e-10, 1e4, 1e-23
    phases = h * np.arange(4)
    one = isf_check.stage_variance(phases, [g] * 4, s, 1)
    assert one == pytest.approx(0.5 * 3.5 * h * g ** 2 * s, rel=1e-12)
    assert isf_check.stage_variance(phases, [-g] * 4, s, 4) == pytest.approx(4 * one, rel=1e-12)


def test_variance_integrates_as_node_terms():
    from model import isf
    phases = 0.4e-9 + 83e-12 * np.arange(10)
    gamma = [-800, -900, -2000, -18600, -23000, -13300, -2900, 900, 1700, 900]
    density = 6e-24
    spectra = [np.array([[1e8, math.sqrt(density)], [1e10, math.sqrt(density)]])] * 2
    reference, _, _ = isf.node_terms(phases, gamma, [phases[0], phases[-1]], spectra)
    assert isf_check.stage_variance(phases, gamma, density, 1) == pytest.approx(reference,
                                                                                rel=1e-9)


def test_predicted_rms_sums_variances():
    assert isf_check.predicted_rms([9e-26, 16e-26]) == pytest.approx(5e-13, rel=1e-12)
    with pytest.raises(IsfCheckError):
        isf_check.predicted_rms([])
    with pytest.raises(IsfCheckError):
        isf_check.predicted_rms([1e-25, -1e-26])


def test_variance_garbled_fails():
    with pytest.raises(IsfCheckError, match="three or more"):
        isf_check.stage_variance([0, 1e-10], [1, 1], 1e-24, 1)
    with pytest.raises(IsfCheckError, match="rise"):
        isf_check.stage_variance([0, 2e-10, 1e-10], [1, 1, 1], 1e-24, 1)
    with pytest.raises(IsfCheckError, match="density"):
        isf_check.stage_variance([0, 1e-10, 2e-10], [1, 1, 1], -1e-24, 1)
    with pytest.raises(IsfCheckError, match="count"):
        isf_check.stage_variance([0, 1e-10, 2e-10], [1, 1, 1], 1e-24, 0)


# ------------------------------------------------------------------------------
# Noise sources
# ------------------------------------------------------------------------------

def test_sigma_known():
    # S = 2 sigma^2 TS for a value held TS
    assert isf_check.source_sigma(2e-24, 1e-11) == pytest.approx(math.sqrt(1e-13), rel=1e-12)
    assert isf_check.source_sigma(0.0, 1e-11) == 0.0


def test_sigma_garbled_fails():
    with pytest.raises(IsfCheckError):
        isf_check.source_sigma(-1e-24, 1e-11)
    with pytest.raises(IsfCheckError):
        isf_check.source_sigma(1e-24, 0.0)
    with pytest.raises(IsfCheckError):
        isf_check.source_sigma(math.nan, 1e-11)


def test_sources_text():
    sigmas = {"xfwd.xline.n1": 4.944e-7, "xfwd.lineout": 0.0}
    text = isf_check.noise_sources(sigmas, 1e-11, 7)
    lines = text.splitlines()
    assert ".options seed=7" in lines
    assert "i1 0 xfwd.xline.n1 dc 0 trrandom(2 1.000000e-11 0 4.944000e-07 0)" in lines
    assert "i2 0 xfwd.lineout dc 0 trrandom(2 1.000000e-11 0 0.000000e+00 0)" in lines
    assert len([line for line in lines if line.startswith("i")]) == 2


def test_sources_garbled_fail():
    for seed in (0, -3, 1.5, True):
        with pytest.raises(IsfCheckError, match="seed"):
            isf_check.noise_sources({"xfwd.xline.n1": 1e-7}, 1e-11, seed)
    with pytest.raises(IsfCheckError, match="sigma"):
        isf_check.noise_sources({"xfwd.xline.n1": -1e-7}, 1e-11, 1)
    with pytest.raises(IsfCheckError, match="no noise sources"):
        isf_check.noise_sources({}, 1e-11, 1)


def test_stage_nets_cover_the_line():
    nets = [n for kind in isf_check.STAGE_NETS.values() for n in kind]
    assert sorted(nets) == sorted([f"xfwd.xline.n{k}" for k in range(1, 8)] + ["xfwd.lineout"])
    assert "xfwd.xline.n4" in isf_check.STAGE_NETS["line_rise"]
    assert "xfwd.xline.n5" in isf_check.STAGE_NETS["line_fall"]


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def edges(delays, lead=3):
    pad = 0.5e-9 + PERIOD * np.arange(lead + len(delays) + 1)
    far = np.concatenate((pad[:lead] + 1.97e-9, pad[lead:lead + len(delays)] + delays))
    return pad, far


def test_delays_paired_near_nominal():
    # a delay near one period, so the next pad edge's neighbour must not be taken
    delays = 1.97e-9 + np.array([1e-12, -2e-12, 0.5e-12, 0.0])
    pad, far = edges(delays)
    found = isf_check.paired_delays(pad, far, 3, 4, 1.97e-9, PERIOD)
    assert found == pytest.approx(delays, abs=1e-18)
    assert np.all(found > 0)


def test_delays_short_run_fails():
    pad, far = edges(1.97e-9 * np.ones(4))
    with pytest.raises(IsfCheckError, match="judged pad edges, 9 asked"):
        isf_check.paired_delays(pad, far, 3, 9, 1.97e-9, PERIOD)


def test_delays_missing_or_doubled_edge_fails():
    pad, far = edges(1.97e-9 * np.ones(4))
    with pytest.raises(IsfCheckError, match="0 far edges"):
        isf_check.paired_delays(pad, np.delete(far, 5), 3, 4, 1.97e-9, PERIOD)
    with pytest.raises(IsfCheckError, match="2 far edges"):
        isf_check.paired_delays(pad, np.sort(np.append(far, far[5] + 50e-12)), 3, 4,
                                1.97e-9, PERIOD)
    with pytest.raises(IsfCheckError, match="finite"):
        isf_check.paired_delays(pad, np.append(far, math.nan), 3, 4, 1.97e-9, PERIOD)


def test_rms_about_mean_known():
    ps = 1e-12
    assert isf_check.rms_about_mean(2e-9 + ps * np.array([1, 2, 3, 4])) == pytest.approx(
        math.sqrt(1.25) * ps, rel=1e-6)
    assert isf_check.rms_about_mean([-3 * ps, 3 * ps]) == pytest.approx(3 * ps, rel=1e-12)
    with pytest.raises(IsfCheckError):
        isf_check.rms_about_mean([1e-9])
    with pytest.raises(IsfCheckError):
        isf_check.rms_about_mean([1e-9, math.inf])


def test_floor_removed_in_quadrature():
    assert isf_check.remove_floor(5e-12, 3e-12) == pytest.approx(4e-12, rel=1e-12)
    with pytest.raises(IsfCheckError, match="exceeds"):
        isf_check.remove_floor(3e-12, 5e-12)
    with pytest.raises(IsfCheckError):
        isf_check.remove_floor(math.nan, 1e-15)


def test_cpu_seconds_from_log():
    log = "Note: Source stepping completed\n\nngspice cpu time 320.12 s\n"
    assert isf_check.cpu_seconds(log) == pytest.approx(320.12)
    with pytest.raises(IsfCheckError, match="no CPU time"):
        isf_check.cpu_seconds("Note: Source stepping completed\n")
