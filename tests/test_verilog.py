import copy

import pytest

from ucan import ROOT, characterise, liberty, library, verilog
from ucan.verilog import VerilogError

CASE = ROOT / "tests" / "cases" / "ucan_ha_1_typ.lib"

# Entries at row 1, column 1 of the default arcs' cell_rise and cell_fall
EXPECTED = {
    ("A", "CO"): (1.111, 2.111),
    ("B", "CO"): (1.211, 2.211),
    ("A", "S"): (3.111, 4.111),
    ("B", "S"): (3.211, 4.211),
}


@pytest.fixture
def cell():
    return library.load("ucan_ha_1", ROOT / "cells" / "ucan_ha_1" / "ucan_ha_1.cdl")


@pytest.fixture
def case():
    return liberty.read(CASE)


def timing_groups(case, output):
    return case.one("cell", "ucan_ha_1").one("pin", output).groups


def test_specify_point_is_kit_slew_and_load(case):
    row, column = 1, 1
    assert (verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD) == (0.0966, 0.0234)
    assert (characterise.SLEWS[row], characterise.LOADS[column]) == (0.0966, 0.0234)

    for output in ("CO", "S"):
        for arc in case.one("cell", "ucan_ha_1").one("pin", output).find("timing"):
            for kind in ("cell_rise", "cell_fall"):
                assert arc.one(kind).index(1)[row] == 0.0966
                assert arc.one(kind).index(2)[column] == 0.0234


def test_delays_take_default_arc_entry(case, cell):
    assert verilog.delays(case, cell) == EXPECTED


def test_model(case, cell):
    text = verilog.model(cell, verilog.delays(case, cell))
    assert "module ucan_ha_1 (CO, S, A, B);" in text
    assert "\tassign CO = A & B;\n" in text
    assert "\tassign S = A ^ B;\n" in text
    assert "\t\t(A => S) = (3.111, 4.111);\n" in text
    assert "\t\t(B => CO) = (1.211, 2.211);\n" in text
    assert text.count(" => ") == 4


def test_model_rounds_to_picoseconds(cell):
    text = verilog.model(cell, {("A", "S"): (0.2407894, 0.2384)})
    assert "\t\t(A => S) = (0.241, 0.238);\n" in text


# REFUSED

def test_missing_cell(case):
    case.one("cell", "ucan_ha_1").args = ["ucan_ha_2"]
    with pytest.raises(VerilogError, match="0 cell groups named ucan_ha_1"):
        verilog.delays(case, library.load("ucan_ha_1", ROOT / "cells" / "ucan_ha_1" / "ucan_ha_1.cdl"))


def test_output_without_arcs(case, cell):
    groups = timing_groups(case, "S")
    groups[:] = [group for group in groups if group.kind != "timing"]
    with pytest.raises(VerilogError, match="output S has no timing arc"):
        verilog.delays(case, cell)


def test_input_without_arcs(case, cell):
    # Both functions name B, so a model without its paths would give B no delay at all
    for output in ("CO", "S"):
        groups = timing_groups(case, output)
        groups[:] = [group for group in groups if group.attributes.get("related_pin") != "B"]
    with pytest.raises(VerilogError, match="B"):
        verilog.delays(case, cell)


def test_two_default_arcs(case, cell):
    groups = timing_groups(case, "CO")
    default = [group for group in groups if group.attributes.get("related_pin") == "A" and "when" not in group.attributes]
    groups.append(copy.deepcopy(default[0]))
    with pytest.raises(VerilogError, match="pin CO has 2 default arcs from A, not one"):
        verilog.delays(case, cell)


def test_when_arcs_without_default(case, cell):
    groups = timing_groups(case, "S")
    groups[:] = [group for group in groups if group.attributes.get("related_pin") != "B" or "when" in group.attributes]
    with pytest.raises(VerilogError, match="pin S has 0 default arcs from B, not one"):
        verilog.delays(case, cell)


def test_table_that_does_not_fit_its_index(case, cell):
    default = timing_groups(case, "CO")[1]
    assert "when" not in default.attributes
    default.one("cell_fall").attributes["values"].pop()
    with pytest.raises(VerilogError, match="A->CO cell_fall does not fit its index"):
        verilog.delays(case, cell)


def test_index_without_the_specify_slew(case, cell):
    default = timing_groups(case, "S")[1]
    assert "when" not in default.attributes
    table = default.one("cell_rise")
    table.attributes["index_1"] = [table.attributes["index_1"][0].replace("0.0966", "0.0967")]
    with pytest.raises(VerilogError, match="A->S cell_rise has no entry at slew 0.0966 ns"):
        verilog.delays(case, cell)


# MAIN

def test_main_writes_models(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert verilog.main(["ucan_ha_1", "--liberty", str(CASE), "--out", str(tmp_path / "{cell}.v")]) == 0
    assert "\t\t(B => S) = (3.211, 4.211);\n" in (tmp_path / "ucan_ha_1.v").read_text()


def test_main_without_liberty(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    status = verilog.main(["ucan_ha_1", "--liberty", str(tmp_path / "missing.lib"),
                           "--out", str(tmp_path / "verilog" / "{cell}.v")])
    assert status == 1
    assert "missing.lib" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
