import math

import pytest

from ucan import characterise, liberty
from ucan.liberty import Arc, CellData, Condition, LibertyError, OutputData, Power

CORNER = characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLEWS = (0.05, 0.5)
LOADS = (0.002, 0.2)


def arc_tables(base):
    return {"cell_rise": [[base + 0.11, base + 0.12], [base + 0.21, base + 0.22]],
            "rise_transition": [[base + 0.31, base + 0.32], [base + 0.41, base + 0.42]],
            "cell_fall": [[base + 0.51, base + 0.52], [base + 0.61, base + 0.62]],
            "fall_transition": [[base + 0.71, base + 0.72], [base + 0.81, base + 0.82]]}


def half_adder(tables=arc_tables):
    cell = CellData(name="ucan_ha_1", area=18.144, footprint="ucan_ha")
    cell.leakage = [("!A&!B", 252.0), ("!A&B", 242.0), ("A&!B", 226.0), ("A&B", 216.0)]
    cell.inputs = {"A": (0.0021, 0.0019), "B": (0.0017, 0.0023)}

    carry = OutputData(function="A&B")
    carry.timing.append(Arc("A", "positive_unate", Condition([{"B": 1}]), tables(1.0)))
    carry.timing.append(Arc("A", "positive_unate", None, tables(2.0)))
    carry.power.append(Power("A", None, [[0.01, 0.02], [0.03, 0.04]], [[0.05, 0.06], [0.07, 0.08]]))

    total = OutputData(function="A^B")
    total.timing.append(Arc("B", "negative_unate", Condition([{"A": 1}]), tables(3.0)))
    total.timing.append(Arc("B", "positive_unate", Condition([{"A": 0, "CI": 1}, {"A": 1, "CI": 0}]), tables(4.0)))
    total.timing.append(Arc("B", "non_unate", None, tables(5.0)))
    total.power.append(Power("B", Condition([{"A": 1}]), [[0.1, 0.2], [0.3, 0.4]], [[0.5, 0.6], [0.7, 0.8]]))

    cell.outputs = {"CO": carry, "S": total}
    return cell


def read_back(cell, slews=SLEWS, loads=LOADS):
    library = liberty.parse(liberty.write("ucan_typ_1p20V_25C", CORNER, [cell], slews, loads))
    assert library.args == ["ucan_typ_1p20V_25C"]
    return library.one("cell", cell.name)


def test_area_footprint_and_leakage():
    cell = read_back(half_adder())
    assert float(cell.attributes["area"]) == 18.144
    assert cell.attributes["cell_footprint"] == "ucan_ha"
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(234.0)

    leakage = [(group.attributes["when"], float(group.attributes["value"])) for group in cell.find("leakage_power")]
    assert leakage == [("!A&!B", 252.0), ("!A&B", 242.0), ("A&!B", 226.0), ("A&B", 216.0)]


def test_output_pins():
    cell = read_back(half_adder())
    carry, total = cell.one("pin", "CO"), cell.one("pin", "S")
    assert carry.attributes["direction"] == "output"
    assert carry.attributes["function"] == "(A&B)"
    assert total.attributes["function"] == "(A^B)"
    assert float(carry.attributes["min_capacitance"]) == 0.002
    assert float(carry.attributes["max_capacitance"]) == 0.2


def test_max_capacitance_is_end_of_kit_load_index():
    square = len(characterise.SLEWS)

    def tables(base):
        return {kind: [[base] * square for _ in range(square)] for kind in characterise.TABLES}

    cell = half_adder(tables)
    for data in cell.outputs.values():
        data.power = []
    pin = read_back(cell, characterise.SLEWS, characterise.LOADS).one("pin", "CO")

    assert float(pin.attributes["max_capacitance"]) == 0.3
    assert float(pin.attributes["min_capacitance"]) == 0.001


def test_input_pins_take_larger_capacitance():
    cell = read_back(half_adder())
    first, second = cell.one("pin", "A"), cell.one("pin", "B")
    assert first.attributes["direction"] == "input"
    assert float(first.attributes["capacitance"]) == 0.0021
    assert float(first.attributes["rise_capacitance"]) == 0.0021
    assert float(first.attributes["fall_capacitance"]) == 0.0019
    assert float(second.attributes["capacitance"]) == 0.0023
    assert float(second.attributes["max_transition"]) == 0.5


def test_timing_groups():
    cell = read_back(half_adder())
    arcs = cell.one("pin", "S").find("timing")
    assert [(arc.attributes["related_pin"], arc.attributes["timing_sense"], arc.attributes.get("when"),
             arc.attributes.get("sdf_cond")) for arc in arcs] == [
        ("B", "negative_unate", "A", "(A == 1'b1)"),
        ("B", "positive_unate", "(!A&CI)|(A&!CI)", "(A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)"),
        ("B", "non_unate", None, None),
    ]
    assert all(arc.attributes["timing_type"] == "combinational" for arc in arcs)


def test_tables_round_trip():
    cell = read_back(half_adder())
    default = cell.one("pin", "CO").find("timing")[1]
    assert "when" not in default.attributes
    for kind, values in arc_tables(2.0).items():
        table = default.one(kind)
        assert table.args == [liberty.DELAY_TEMPLATE]
        assert table.index(1) == list(SLEWS)
        assert table.index(2) == list(LOADS)
        assert table.values() == [pytest.approx(row) for row in values]

    power = cell.one("pin", "S").one("internal_power")
    assert power.attributes["when"] == "A"
    assert power.one("rise_power").values() == [pytest.approx([0.1, 0.2]), pytest.approx([0.3, 0.4])]
    assert power.one("fall_power").values() == [pytest.approx([0.5, 0.6]), pytest.approx([0.7, 0.8])]


def test_library_attributes():
    library = liberty.parse(liberty.write("ucan_typ_1p20V_25C", CORNER, [half_adder()], SLEWS, LOADS))
    assert float(library.attributes["nom_voltage"]) == 1.2
    assert float(library.attributes["nom_temperature"]) == 25.0
    assert library.attributes["capacitive_load_unit"] == ["1", "pf"]
    assert library.one("lu_table_template", liberty.DELAY_TEMPLATE).index(2) == list(LOADS)


# REFUSED

@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_value_that_is_no_number_is_not_written(value):
    cell = half_adder()
    cell.outputs["CO"].timing[1].tables["cell_rise"][1][0] = value
    with pytest.raises(LibertyError, match="cannot write the number"):
        liberty.write("ucan_typ_1p20V_25C", CORNER, [cell], SLEWS, LOADS)


def test_nan_leakage_is_not_written():
    cell = half_adder()
    cell.leakage[2] = ("A&!B", math.nan)
    with pytest.raises(LibertyError, match="cannot write the number nan"):
        liberty.write("ucan_typ_1p20V_25C", CORNER, [cell], SLEWS, LOADS)


def test_table_of_wrong_shape_is_not_written():
    cell = half_adder()
    cell.outputs["S"].timing[0].tables["cell_fall"].pop()
    with pytest.raises(LibertyError, match="cell_fall table is not 2 by 2"):
        liberty.write("ucan_typ_1p20V_25C", CORNER, [cell], SLEWS, LOADS)


GOOD = 'library (ucan) {\n  time_unit : "1ns";\n  cell (ucan_ha_1) {\n    area : 18.144;\n  }\n}\n'


def test_good_text_parses():
    library = liberty.parse(GOOD)
    assert library.one("cell", "ucan_ha_1").attributes["area"] == "18.144"


@pytest.mark.parametrize("text, message", [
    (GOOD[:-2], "expected '}', found 'the end'"),
    (GOOD + "}\n", "unexpected '}'"),
    (GOOD.replace("area : 18.144;", "area : ;"), "area has no value"),
    (GOOD.replace("area : 18.144;", "area : 18.144"), "expected ';', found '}'"),
    (GOOD.replace("library (ucan)", "cell (ucan)"), "0 library groups, not one"),
    (GOOD + GOOD, "2 library groups, not one"),
    ("", "0 library groups, not one"),
    (GOOD.replace("area", "area $"), "cannot read"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(LibertyError, match=message):
        liberty.parse(text)


def test_read_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="missing.lib"):
        liberty.read(tmp_path / "missing.lib")
