import importlib.util
import re
from pathlib import Path

import pytest

from ucan import cdl
from ucan.layout import Cell, Gate, LayoutError, Slot, nm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MAJ3 = ROOT / "cells" / "ucan_maj3_1"
CELLS = ("ucan_maj3_1", "ucan_fa_1", "ucan_fa14_1", "ucan_ha_1")


def load_generator(name="ucan_maj3_1"):
    spec = importlib.util.spec_from_file_location(f"{name}_generator", ROOT / "cells" / name / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def inverter_cell(tmp_path, sites=3, w_n="740n", w_p="1.12u"):
    text = (CASES / "inv_rows.cdl").read_text().replace("W_N", w_n).replace("W_P", w_p)
    path = tmp_path / "inv_rows.cdl"
    path.write_text(text)
    return Cell("inv_rows", cdl.read(path, "inv_rows"), sites)


def inverter(tmp_path, w_n="740n", w_p="1.12u"):
    cell = inverter_cell(tmp_path, w_n=w_n, w_p=w_p)
    cell.place([Slot("Y", "Y"), Gate("MN0", "MP0"), Slot("VSS", "VDD")], nm(0.24))
    cell.draw_rows()
    return cell


def gate_widths(cell):
    """Width along the poly of every drawn gate, in um, NMOS and PMOS apart."""
    gates = cell.region("GatPoly") & cell.region("Activ")
    nwell_bottom = nm(cell.t["nwell"]["y"][0])
    widths = {"n": [], "p": []}
    for polygon in gates.each():
        box = polygon.bbox()
        kind = "p" if box.center().y > nwell_bottom else "n"
        widths[kind].append((round(box.height() * 0.001, 3), round(box.width() * 0.001, 3)))
    return widths


# SIZES FROM THE CDL

@pytest.mark.parametrize("name", CELLS)
def test_gates_have_the_cdl_sizes(name):
    cell = load_generator(name).build()
    widths = gate_widths(cell)
    devices = cdl.read(ROOT / "cells" / name / f"{name}.cdl", name).devices.values()
    expected = {kind: sorted((d.w, d.l) for d in devices if d.kind == kind) for kind in "np"}
    assert {kind: sorted(found) for kind, found in widths.items()} == expected


def test_a_size_change_in_the_cdl_reaches_the_layout(tmp_path):
    text = (MAJ3 / "ucan_maj3_1.cdl").read_text()
    assert text.count("w=640.00n") == 5
    changed = tmp_path / "maj3.cdl"
    changed.write_text(text.replace("w=640.00n", "w=600.00n"))
    widths = gate_widths(load_generator().build(changed))["n"]
    assert sorted(widths) == [(0.6, 0.13)] * 5 + [(0.74, 0.13)]


# LIMITS

def test_width_at_the_kit_minimum_is_drawn(tmp_path):
    cell = inverter(tmp_path, w_n="150n", w_p="150n")
    assert gate_widths(cell) == {"n": [(0.15, 0.13)], "p": [(0.15, 0.13)]}


def test_width_just_below_the_kit_minimum_is_refused(tmp_path):
    with pytest.raises(LayoutError, match=r"MN0 is 0.145 um wide, below Act.a 0.15"):
        inverter(tmp_path, w_n="145n")


def test_width_that_fills_the_row_is_drawn(tmp_path):
    cell = inverter(tmp_path, w_n="960n")
    assert gate_widths(cell)["n"] == [(0.96, 0.13)]


def test_width_just_past_the_row_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="MN0 .0.965 um. does not fit in its row .0.960 um."):
        inverter(tmp_path, w_n="965n")


def test_width_off_grid_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        inverter(tmp_path, w_n="742n")


def test_device_between_wrong_slots_is_refused(tmp_path):
    cell = inverter_cell(tmp_path)
    with pytest.raises(LayoutError, match="MN0 joins .'VSS', 'Y'. but sits between slots .'VSS', 'n9'."):
        cell.place([Slot("n9", "Y"), Gate("MN0", "MP0"), Slot("VSS", "VDD")], nm(0.24))


def test_cell_too_narrow_is_refused(tmp_path):
    cell = inverter_cell(tmp_path, sites=1)
    with pytest.raises(LayoutError, match="devices need 1.050 um and the cell is 0.480 um wide"):
        cell.place([Slot("Y", "Y"), Gate("MN0", "MP0"), Slot("VSS", "VDD")], nm(0.24))


# GARBLED OR MISSING SCHEMATIC

@pytest.mark.parametrize("old, new, message", [
    ("w=640.00n l=130.00n ng=1\nMN2", "w=640.00q l=130.00n ng=1\nMN2", "cannot read length '640.00q'"),
    ("MN4 n2 A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1", "MN4 n2 A",
     "needs four nodes and a model"),
    ("*.PININFO A:I B:I C:I X:O VDD:B VSS:B", "*.PININFO A:I B:I X:O VDD:B VSS:B", "PININFO"),
    (".ENDS", "", "has no .ENDS"),
    ("MP5 p2 B VDD VDD sg13_lv_pmos", "MP5 p2 B VDD VDD sg13_lv_pfet", "is not one of"),
])
def test_garbled_cdl_is_refused_and_nothing_is_written(tmp_path, old, new, message):
    text = (MAJ3 / "ucan_maj3_1.cdl").read_text()
    assert old in text
    path = tmp_path / "maj3.cdl"
    path.write_text(text.replace(old, new, 1))
    generator = load_generator()
    with pytest.raises(LayoutError, match=re.escape(message)):
        generator.build(path)
    gds, lef = tmp_path / "out.gds", tmp_path / "out.lef"
    assert generator.main(["--cdl", str(path), "--gds", str(gds), "--lef", str(lef)]) == 1
    assert not gds.exists() and not lef.exists()


def test_missing_cdl_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="No such file"):
        load_generator().build(tmp_path / "none.cdl")


@pytest.mark.parametrize("name, size, pins", [
    ("ucan_maj3_1", "3.84", ["X", "A", "B", "C", "VDD", "VSS"]),
    ("ucan_fa_1", "8.16", ["CO", "S", "A", "B", "CI", "VDD", "VSS"]),
    ("ucan_ha_1", "5.28", ["CO", "S", "A", "B", "VDD", "VSS"]),
    ("ucan_fa14_1", "10.56", ["CO", "S", "A", "B", "CI", "VDD", "VSS"]),
])
def test_generator_writes_gds_and_lef(tmp_path, name, size, pins):
    gds, lef = tmp_path / f"{name}.gds", tmp_path / f"{name}.lef"
    assert load_generator(name).main(["--gds", str(gds), "--lef", str(lef)]) == 0
    assert gds.stat().st_size > 0
    text = lef.read_text()
    assert f"SIZE {size} BY 3.78 ;" in text
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == pins


def test_antenna_areas_by_hand():
    areas = load_generator().build().antenna_areas()
    # A gates two NMOS of 0.64 um and two PMOS of 1.00 um, all 0.13 um long
    assert areas["A"] == ("gate", pytest.approx(2 * (0.64 + 1.00) * 0.13))
    assert areas["C"] == ("gate", pytest.approx((0.64 + 1.00) * 0.13))
    # X is one end slot of 0.34 um in each row, 0.74 um and 1.12 um high, as in sg13g2_inv_1
    assert areas["X"] == ("diff", pytest.approx(0.34 * (0.74 + 1.12)))
    assert "VDD" not in areas


def test_fa_antenna_areas_by_hand():
    areas = load_generator("ucan_fa_1").build().antenna_areas()
    # A and B each gate two carry devices (0.61 um NMOS, 1.00 um PMOS), one sum device beside
    # n5 (0.55, 1.00) and one in the sum stack (0.55, 0.72); CI gates one of each
    assert areas["A"] == ("gate", pytest.approx((2 * (0.61 + 1.00) + (0.55 + 1.00) + (0.55 + 0.72)) * 0.13))
    assert areas["B"] == areas["A"]
    assert areas["CI"] == ("gate", pytest.approx(((0.61 + 1.00) + (0.55 + 1.00) + (0.55 + 0.72)) * 0.13))
    # Each output is one end slot of 0.34 um in each row, as in sg13g2_inv_1
    assert areas["CO"] == areas["S"] == ("diff", pytest.approx(0.34 * (0.74 + 1.12)))


def test_ha_antenna_areas_by_hand():
    areas = load_generator("ucan_ha_1").build().antenna_areas()
    # A gates NMOS of 0.74 um (NAND2), 0.80 um (NOR2) and 0.74 um (AOI21), and PMOS of 0.84 um
    # (NAND2), 1.06 um (AOI21) and 1.05 um (NOR2); B gates the same sizes
    assert areas["A"] == ("gate", pytest.approx((0.74 + 0.80 + 0.74 + 0.84 + 1.06 + 1.05) * 0.13))
    assert areas["B"] == areas["A"]
    # CO is one end slot of 0.34 um over 0.74 and 1.24 um; S is that slot over 0.74 and 1.24 um
    # and the end slot of the AOI21's stack over 0.74 um
    assert areas["CO"] == ("diff", pytest.approx(0.34 * (0.74 + 1.24)))
    assert areas["S"] == ("diff", pytest.approx(0.34 * (0.74 + 1.24) + 0.34 * 0.74))


def test_fa14_antenna_areas_by_hand():
    areas = load_generator("ucan_fa14_1").build().antenna_areas()
    # A and B each gate their own inverter (0.74 um NMOS, 1.12 um PMOS), one restore NMOS (0.30 um)
    # and one device of each carry stack (0.30 um NMOS, 0.64 um PMOS), CI its inverter (0.42, 0.64);
    # S and CO are the drains of 0.84 and 1.12 um output devices
    assert areas["A"] == ("gate", pytest.approx((0.74 + 1.12 + 0.30 + 0.30 + 0.64) * 0.13))
    assert areas["B"] == areas["A"]
    assert areas["CI"] == ("gate", pytest.approx((0.42 + 0.64) * 0.13))
    assert areas["CO"] == areas["S"] == ("diff", pytest.approx(0.34 * (0.84 + 1.12)))


def test_a_size_change_in_the_fa_cdl_reaches_the_layout(tmp_path):
    text = (ROOT / "cells" / "ucan_fa_1" / "ucan_fa_1.cdl").read_text()
    assert text.count("w=550.00n") == 7
    changed = tmp_path / "fa.cdl"
    changed.write_text(text.replace("w=550.00n", "w=500.00n"))
    widths = gate_widths(load_generator("ucan_fa_1").build(changed))["n"]
    assert sorted(widths) == [(0.5, 0.13)] * 7 + [(0.61, 0.13)] * 5 + [(0.74, 0.13)] * 2


@pytest.mark.parametrize("name, old, new, message", [
    ("ucan_fa_1", "MN11 n4 CI n3 VSS", "MN11 n4 CI n9 VSS", "MN11 joins ['n4', 'n9'] but sits between slots"),
    ("ucan_fa_1", "MP9 SN CON p5 VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1\n", "",
     "device MP9 is not in the CDL"),
    ("ucan_ha_1", "MN3 NR A VSS", "MN3 NR B VSS", "devices MN3 and MP2 share a poly column"),
    ("ucan_ha_1", "w=800.00n", "w=1.2u", "MN3 (1.2 um) does not fit in its row"),
    ("ucan_fa14_1", "MN13 X B nr VSS", "MN13 X B BN VSS", "MN13 joins ['BN', 'X'] but sits between slots"),
    ("ucan_fa14_1", "MP6 SN XN CI VDD", "MP6 SN XN CIN VDD", "MP6 joins ['CIN', 'SN'] but sits between slots"),
])
def test_wrong_fa_and_ha_schematics_are_refused(tmp_path, name, old, new, message):
    text = (ROOT / "cells" / name / f"{name}.cdl").read_text()
    assert old in text
    path = tmp_path / f"{name}.cdl"
    path.write_text(text.replace(old, new, 1))
    generator = load_generator(name)
    with pytest.raises(LayoutError, match=re.escape(message)):
        generator.build(path)
    gds = tmp_path / "out.gds"
    assert generator.main(["--cdl", str(path), "--gds", str(gds)]) == 1
    assert not gds.exists()
