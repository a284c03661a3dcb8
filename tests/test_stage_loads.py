# ==============================================================================
# test_stage_loads.py    Node loads read from an extracted row
# ==============================================================================

import pytest

from benches import stage_loads
from layout import stage_schematic

ROOT = stage_schematic.ROOT
CASE = (ROOT / "tests" / "cases" / "stage_loads_row.spice").read_text()


@pytest.fixture(autouse=True)
def two_stages(monkeypatch):
    monkeypatch.setattr(stage_loads, "STAGES", 2)


# ------------------------------------------------------------------------------
# Parser and loads
# ------------------------------------------------------------------------------
def test_known_loads():
    loads = stage_loads.row_loads(stage_loads.capacitors(CASE))
    # n1: 1.0 to vss, 0.3 and 0.4 to its own stage, 0.1 and 0.2 to the line
    # nodes either side counted twice
    assert loads["line"][0] == pytest.approx(1.0e-15 + 0.7e-15 + 2 * 0.3e-15, rel=1e-9)
    assert loads["sn"][0] == pytest.approx(0.3e-15, rel=1e-9)
    assert loads["sn"][1] == pytest.approx(0.6e-15, rel=1e-9)
    assert loads["cap1"].mean() == pytest.approx(3.0e-15, rel=1e-9)
    assert loads["nbias"] == pytest.approx(6e-15, rel=1e-9)
    assert loads["out"] == pytest.approx(2 * 0.2e-15 + 0.5e-15, rel=1e-9)


def test_node_order_does_not_matter():
    forward = [("a", "b", 1e-15), ("a", "vss", 2e-15)]
    backward = [("b", "a", 1e-15), ("vss", "a", 2e-15)]
    for opposite in ([("a", "b")], [("b", "a")]):
        assert stage_loads.node_loads(forward, opposite)["a"] == pytest.approx(4e-15)
        assert stage_loads.node_loads(backward, opposite)["a"] == pytest.approx(4e-15)
    assert stage_loads.node_loads(forward)["b"] == pytest.approx(1e-15)


def test_units():
    assert stage_loads.farads("1.5f") == pytest.approx(1.5e-15)
    assert stage_loads.farads("2e-16") == pytest.approx(2e-16)
    assert stage_loads.farads("3p") == pytest.approx(3e-12)


@pytest.mark.parametrize("bad", [
    CASE.replace("Cw1 n1 vss 1.0f", "Cw1 n1 vss one"),
    CASE.replace("Cw1 n1 vss 1.0f", "Cw1 n1 1.0f"),
    CASE.replace("Cw1 n1 vss 1.0f", "R1 n1 vss 10"),
    CASE.replace(".subckt row", "*"),
    CASE.replace(" n1 ", " n9 "),
    CASE.replace("x2_cap0", "x3_cap0"),
    "\n".join(line for line in CASE.splitlines() if not line.startswith("C")),
])
def test_garbled_fails(bad):
    with pytest.raises(stage_loads.LoadError):
        stage_loads.row_loads(stage_loads.capacitors(bad))


# ------------------------------------------------------------------------------
# Schematic copy with the loads
# ------------------------------------------------------------------------------
def test_loaded_schematic():
    text = (ROOT / "spice" / "dll_vcdl.spice").read_text()
    found = {name: value for name, _, value in stage_loads.estimates(text)}
    assert found == pytest.approx({"cwire_out": 1.5e-15, "cwire_pbias": 3e-15, "cwire_nbias": 3e-15})
    loads = stage_loads.row_loads(stage_loads.capacitors(CASE))
    loaded = stage_loads.loaded_schematic(text, loads)
    found = {name: value for name, _, value in stage_loads.estimates(loaded)}
    assert found["cwire_out"] == pytest.approx(2.3e-15, abs=1e-18)
    assert found["cwire_cap1"] == pytest.approx(3.0e-15, abs=1e-18)
    assert found["cwire_nbias"] == pytest.approx(6e-15, abs=1e-18)
    with pytest.raises(stage_loads.LoadError):
        stage_loads.loaded_schematic(text.replace("cwire_out", "c_out"), loads)


# ------------------------------------------------------------------------------
# LVS schematic of the stage
# ------------------------------------------------------------------------------
def test_stage_schematic_is_current():
    text = stage_schematic.SOURCE.read_text()
    body, dropped = stage_schematic.stage_without_wires(text)
    assert dropped == ["cwire_out"]
    assert "cwire" not in body
    assert body.count("sg13_lv_") == 6 and body.count("cap_cmim") == 3
    committed = stage_schematic.TARGET.read_text()
    assert body in committed and stage_schematic.row_of_stages(text) in committed


def test_stage_schematic_refuses_other_text():
    with pytest.raises(stage_schematic.SchematicError):
        stage_schematic.stage_without_wires("* nothing here\n")
    text = stage_schematic.SOURCE.read_text()
    with pytest.raises(stage_schematic.SchematicError):
        stage_schematic.row_of_stages(text.replace("x8  n7", "* x8  n7"))


def test_swapped_schematic():
    text = (ROOT / "spice" / "dll_vcdl.spice").read_text()
    extracted = (".subckt dll_vcdl_stage in out pbias nbias band0 band1 vdd vss\n"
                 "X0 out in sn vss sg13_lv_nmos w=1.5u l=0.13u\n"
                 "Cw0 out vss 2e-15\n"
                 ".ends dll_vcdl_stage\n")
    swapped = stage_loads.swapped_schematic(text, extracted)
    assert "Cw0 out vss 2e-15" in swapped and "cwire_out" not in swapped
    assert swapped.count(".subckt dll_vcdl_stage") == 1
    assert "x8  n7  out pbias" in swapped and "cwire_pbias" in swapped
    with pytest.raises(stage_loads.LoadError):
        stage_loads.swapped_schematic(text, extracted.replace("Cw0 out vss", "Cw0 out"))
    with pytest.raises(stage_loads.LoadError):
        stage_loads.swapped_schematic(text, "* empty\n")
