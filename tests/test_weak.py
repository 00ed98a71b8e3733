import pytest

from ucan import ROOT, cdl, weak

CASES = ROOT / "tests" / "cases"


def find(name):
    return weak.find(cdl.read(CASES / f"{name}.cdl", name))


def test_xor_without_keeper_has_one_weak_zero():
    report = find("xor4")
    assert report.weak == {"X": (0, ["A=0 B=0"])}
    assert report.kept == {}
    assert report.stack == ["n1"]
    assert report.diffusion_pins == ["A", "B"]


def test_keeper_stack_keeps_the_node_and_its_inner_nodes_are_stack_nodes():
    report = find("xor4_stack")
    assert report.weak == {"X": (0, ["A=0 B=0"])}
    assert report.kept == {"X": ["A=0 B=0"]}
    assert report.keepers == {"X": ["MN3", "MN4", "MN5"]}
    assert report.stack == ["k1", "k2", "n1"]


def test_reader_inverter_is_no_keeper_of_its_output():
    assert "Y" not in find("xor4_stack").keepers


@pytest.mark.parametrize("name, message", [
    ("both_weak", "node Z carries weak 0 in A=0 B=0 C=0 and weak 1 in A=1 B=1 C=0"),
    ("floating", "node Z floats in A=0 B=0 BN=1"),
    ("short", "A=0 B=1 shorts the rails at node Y"),
])
def test_refused(name, message):
    with pytest.raises(weak.WeakError, match=message):
        find(name)


def test_output_without_a_pull_up_floats():
    text = (CASES / "xor4.cdl").read_text().replace(
        "MN2 Y X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\nMP2 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\n",
        "MN2 Y X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\nMP2 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\n"
        "MN3 Q X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n").replace(".SUBCKT xor4 Y A B", ".SUBCKT xor4 Y Q A B").replace(
        "Y:O VDD:B", "Y:O Q:O VDD:B")
    with pytest.raises(weak.WeakError, match="node Q floats in A=0 B=0"):
        weak.find(cdl.parse(text, "xor4"))


def test_output_passed_through_a_pass_device_is_refused():
    text = (CASES / "xor4.cdl").read_text().replace(".SUBCKT xor4 Y A B", ".SUBCKT xor4 Y A B").replace(
        "MN2 Y X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\nMP2 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\n",
        "MP2 Y VSS X VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\nMN2 G X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n"
        "MP3 G X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\n")
    with pytest.raises(weak.WeakError, match="output Y is weak 0 in A=0 B=0"):
        weak.find(cdl.parse(text, "xor4"))


@pytest.mark.parametrize("cell", ["ucan_fa_1", "ucan_ha_1", "ucan_maj3_1"])
def test_static_cells_have_no_weak_node(cell):
    report = weak.find(cdl.read(ROOT / "cells" / cell / f"{cell}.cdl", cell))
    assert report.weak == {} and report.kept == {} and report.diffusion_pins == []


def test_garbled_cdl_is_refused(capsys):
    path = CASES / "xor4.cdl"
    garbled = path.read_text().replace("w=420.00n l=130.00n", "w=four l=130.00n", 1)
    with pytest.raises(cdl.CdlError):
        cdl.parse(garbled, "xor4")
    assert weak.main([str(CASES / "missing.cdl"), "xor4"]) == 1
    assert "missing.cdl" in capsys.readouterr().err


def test_main_prints_the_report(capsys):
    assert weak.main([str(CASES / "xor4_stack.cdl"), "xor4_stack"]) == 0
    printed = capsys.readouterr().out
    assert "weak 0  X          kept      in A=0 B=0" in printed
    assert "stack nodes: k1 k2 n1" in printed


def test_mux_on_the_weak_node_adds_no_keeper_and_no_stack_node():
    report = find("xor4_mux")
    assert report.keepers == {"X": ["MN3"]}
    assert report.stack == ["n1"]
    assert report.weak == {"X": (0, ["A=0 B=0"])}
    assert report.kept == {"X": ["A=0 B=0"]}
