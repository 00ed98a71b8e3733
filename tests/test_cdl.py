import pytest

from ucan.cdl import CdlError, parse

CDL = """\
.SUBCKT ucan_test_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u
+ l=130.00n ng=1
.ENDS
"""


def test_ports_directions_and_sizes():
    subckt = parse(CDL, "ucan_test_inv")
    assert subckt.ports == ["Y", "A", "VDD", "VSS"]
    assert subckt.directions == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    assert (subckt.devices["MN0"].w, subckt.devices["MP0"].w, subckt.devices["MP0"].l) == (0.74, 1.12, 0.13)
    assert subckt.devices["MP0"].kind == "p"


def test_units():
    text = CDL.replace("w=740.00n", "w=0.74e-6").replace("w=1.12u", "w=1120000p")
    subckt = parse(text, "ucan_test_inv")
    assert (subckt.devices["MN0"].w, subckt.devices["MP0"].w) == (0.74, 1.12)


@pytest.mark.parametrize("text, message", [
    (CDL.replace("*.PININFO A:I Y:O VDD:B VSS:B\n", ""), "PININFO of ucan_test_inv does not list exactly"),
    (CDL.replace("A:I", "A:X"), "garbled \\*.PININFO entry 'A:X'"),
    (CDL.replace("A:I", "A"), "garbled \\*.PININFO entry 'A'"),
    (CDL.replace("Y:O", "Y:O A:I"), "lists pin A twice"),
    (CDL.replace(" VSS:B", ""), "does not list exactly its ports"),
    (CDL.replace(".ENDS\n", ""), "has no .ENDS"),
    (CDL.replace(".ENDS\n", "") + CDL.replace("ucan_test_inv", "other"), "has no .ENDS"),
    (CDL + CDL, "defined more than once"),
    (CDL.replace("ucan_test_inv", "ucan_test_buf"), "no subcircuit ucan_test_inv"),
    (CDL.replace("l=130.00n ng=1\n.ENDS", "ng=1\n.ENDS"), "MP0 has no l"),
    (CDL.replace("ng=1\nMP0", "ng=one\nMP0"), "non-integer m or ng"),
    (CDL.replace("MN0 Y A VSS VSS sg13_lv_nmos", "MN0 Y A VSS VSS nmos"), "is not one of"),
    (CDL.replace("MN0", "R0 Y A 1k\nMN0"), "cannot read"),
    ("+ w=1u\n" + CDL, "continuation line before any statement"),
])
def test_garbled_cdl_fails(text, message):
    with pytest.raises(CdlError, match=message):
        parse(text, "ucan_test_inv")
