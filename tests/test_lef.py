import klayout.db as db
import pytest

from ucan.lef import lef_text, write_lef
from ucan.rules import Rules

RULES = Rules()
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT"}


# TEST CELL

def draw(layout, cell, layer_name, *boxes):
    index = layout.layer(*RULES.layer(layer_name))
    for box in boxes:
        cell.shapes(index).insert(db.Box(*box))


def label(layout, cell, text, x, y):
    index = layout.layer(*RULES.layer("Metal1_text"))
    cell.shapes(index).insert(db.Text(text, db.Trans(db.Point(x, y))))


def inverter(boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ucan_test_inv")
    if boundary:
        draw(layout, cell, "prBoundary", (0, 0, 1920, 3780))

    # Rails and stubs
    draw(layout, cell, "Metal1", (0, -220, 1920, 220), (330, 0, 590, 1210))
    draw(layout, cell, "Metal1", (0, 3560, 1920, 4000), (330, 2235, 590, 3780))

    # Input pad, output T, internal piece
    draw(layout, cell, "Metal1", (310, 1520, 625, 1850))
    draw(layout, cell, "Metal1", (855, 610, 1085, 3175), (855, 2900, 1400, 3175))
    draw(layout, cell, "Metal1", (1500, 1000, 1700, 2000))

    draw(layout, cell, "Metal1_pin", (0, -220, 1920, 220), (0, 3560, 1920, 4000))
    draw(layout, cell, "Metal1_pin", (310, 1520, 625, 1850), (855, 1000, 1085, 2500))
    label(layout, cell, "VSS", 960, 0)
    label(layout, cell, "VDD", 960, 3780)
    label(layout, cell, "A", 465, 1685)
    label(layout, cell, "Y", 970, 1750)
    return layout, cell


def parse(text):
    """Pins and obstructions of the single macro in a LEF text."""
    macro = {"pins": {}, "obs": {}}
    pin = None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        key = words[0]
        if key in ("SIZE", "SITE", "CLASS", "SYMMETRY"):
            macro[key] = " ".join(words[1:])
        elif key == "PIN":
            pin = macro["pins"][words[1]] = {"ports": []}
        elif key in ("DIRECTION", "USE", "SHAPE") and pin is not None:
            pin[key] = words[1]
        elif key == "PORT":
            rects = []
            pin["ports"].append(rects)
        elif key == "OBS":
            pin = None
        elif key == "LAYER" and pin is None:
            rects = macro["obs"][words[1]] = []
        elif key == "RECT":
            rects.append(tuple(words[1:]))
    return macro


# LEF CONTENT

def test_macro():
    layout, cell = inverter()
    text = lef_text(cell, RULES, DIRECTIONS)
    macro = parse(text)

    assert text.startswith('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    assert "MACRO ucan_test_inv\n" in text and "  FOREIGN ucan_test_inv 0 0 ;\n" in text
    assert text.endswith("END ucan_test_inv\n\nEND LIBRARY\n")
    assert macro["SIZE"] == "1.92 BY 3.78"
    assert macro["SITE"] == "CoreSite"
    assert macro["CLASS"] == "CORE" and macro["SYMMETRY"] == "X Y"
    assert list(macro["pins"]) == ["A", "Y", "VDD", "VSS"]

    pins = macro["pins"]
    assert pins["A"]["DIRECTION"] == "INPUT" and pins["A"]["USE"] == "SIGNAL"
    assert pins["A"]["ports"] == [[("0.31", "1.52", "0.625", "1.85")]]
    assert pins["Y"]["DIRECTION"] == "OUTPUT" and pins["Y"]["USE"] == "SIGNAL"
    assert pins["Y"]["ports"] == [[("0.855", "0.61", "1.085", "2.9"), ("0.855", "2.9", "1.4", "3.175")]]

    assert pins["VDD"]["DIRECTION"] == "INOUT" and pins["VDD"]["USE"] == "POWER"
    assert pins["VDD"]["SHAPE"] == "ABUTMENT"
    assert pins["VDD"]["ports"] == [[("0.33", "2.235", "0.59", "3.56"), ("0", "3.56", "1.92", "4")]]
    assert pins["VSS"]["DIRECTION"] == "INOUT" and pins["VSS"]["USE"] == "GROUND"
    assert pins["VSS"]["SHAPE"] == "ABUTMENT"
    assert pins["VSS"]["ports"] == [[("0", "-0.22", "1.92", "0.22"), ("0.33", "0.22", "0.59", "1.21")]]

    assert macro["obs"] == {"Metal1": [("1.5", "1", "1.7", "2")]}


def test_metal2_is_obstruction():
    layout, cell = inverter()
    draw(layout, cell, "Metal2", (200, 2000, 1700, 2200), (1500, 2200, 1700, 2600))
    macro = parse(lef_text(cell, RULES, DIRECTIONS))
    assert macro["obs"]["Metal2"] == [("0.2", "2", "1.7", "2.2"), ("1.5", "2.2", "1.7", "2.6")]


def test_repeatable(tmp_path):
    layout, cell = inverter()
    write_lef(cell, tmp_path / "first.lef", RULES, DIRECTIONS)
    write_lef(cell, tmp_path / "second.lef", RULES, dict(reversed(list(DIRECTIONS.items()))))
    first = (tmp_path / "first.lef").read_bytes()
    assert first == (tmp_path / "second.lef").read_bytes()
    assert first.decode() == lef_text(cell, RULES, DIRECTIONS)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["first.lef", "second.lef"]


# FAULTS

def shorted_labels(layout, cell):
    label(layout, cell, "A", 970, 2000)


def internal_pin_without_label(layout, cell):
    draw(layout, cell, "Metal1_pin", (1500, 1200, 1700, 1800))


def loose_label(layout, cell):
    label(layout, cell, "A", 1800, 2500)


def unknown_label(layout, cell):
    label(layout, cell, "B", 1600, 1500)


def uncovered_pin(layout, cell):
    draw(layout, cell, "Metal1_pin", (1750, 1000, 1850, 2000))


def second_boundary(layout, cell):
    draw(layout, cell, "prBoundary", (0, 0, 960, 3780))


def diagonal_metal(layout, cell):
    index = layout.layer(*RULES.layer("Metal1"))
    cell.shapes(index).insert(db.Polygon([db.Point(1500, 2300), db.Point(1700, 2500), db.Point(1700, 2300)]))


def via1(layout, cell):
    cell.shapes(layout.layer(19, 0)).insert(db.Box(1550, 1050, 1740, 1240))


@pytest.mark.parametrize(
    "fault, directions, boundary, message",
    [
        (shorted_labels, DIRECTIONS, True, "labels A, Y are shorted"),
        (None, {**DIRECTIONS, "B": "INPUT"}, True, "no Metal1 label for pin B"),
        (internal_pin_without_label, DIRECTIONS, True, "has a pin shape but no label"),
        (None, DIRECTIONS, False, "exactly one prBoundary shape, found 0"),
        (second_boundary, DIRECTIONS, True, "exactly one prBoundary shape, found 2"),
        (loose_label, DIRECTIONS, True, "label A at (1.8, 2.5) is on no Metal1"),
        (unknown_label, DIRECTIONS, True, "label B has no pin direction"),
        (uncovered_pin, DIRECTIONS, True, "pin shape at (1.75, 1) is not covered"),
        (diagonal_metal, DIRECTIONS, True, "is not Manhattan"),
        (via1, DIRECTIONS, True, "layer 19/0 holds shapes"),
    ],
)
def test_fault(tmp_path, fault, directions, boundary, message):
    layout, cell = inverter(boundary)
    if fault:
        fault(layout, cell)
    with pytest.raises(ValueError, match=message.replace("(", r"\(").replace(")", r"\)")):
        write_lef(cell, tmp_path / "cell.lef", RULES, directions)
    assert list(tmp_path.iterdir()) == []


def test_antenna_lines(tmp_path):
    layout, cell = inverter()
    text = lef_text(cell, RULES, DIRECTIONS, antenna={"A": ("gate", 0.2418), "Y": ("diff", 0.6324)})
    assert "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;" in text
    assert "    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;" in text
    with pytest.raises(ValueError, match="neither gate nor diff"):
        lef_text(cell, RULES, DIRECTIONS, antenna={"A": ("oxide", 0.2)})
