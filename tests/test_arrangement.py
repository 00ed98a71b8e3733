from pathlib import Path

import pytest

from ucan import arrangement, cdl

CASES = Path(__file__).resolve().parent / "cases"

INVERTERS = """.SUBCKT three Y Z W A B C VDD VSS
*.PININFO A:I B:I C:I Y:O Z:O W:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MN1 Z B VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP1 Z B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MN2 W C VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP2 W C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
.ENDS
"""

def read(tmp_path, text, name):
    path = tmp_path / f"{name}.cdl"
    path.write_text(text)
    return cdl.read(path, name)


def test_two_inverters_share_their_supply_slot(tmp_path):
    text = INVERTERS.replace("MN2 W C VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1\n", "")
    text = text.replace("MP2 W C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1\n", "")
    breaks, order = arrangement.study(read(tmp_path, text, "three"))
    assert breaks == 0 and len(order) == 2


def test_third_inverter_needs_one_break(tmp_path):
    subckt = read(tmp_path, INVERTERS, "three")
    assert arrangement.study(subckt)[0] == 1
    assert arrangement.odd_nets(subckt.devices, "n") == ["VSS", "W", "Y", "Z"]


def test_column_without_a_pmos_frees_the_pmos_row(tmp_path):
    text = (CASES / "keeper_row.cdl").read_text().replace("W_K", "150n")
    path = tmp_path / "keeper_row.cdl"
    path.write_text(text)
    breaks, order = arrangement.study(cdl.read(path, "keeper_row"))
    assert breaks == 0
    assert [column for column, _ in order if column[1] is None] == [("MN1", None)]


@pytest.mark.parametrize("reverse", [False, True])
def test_fewest_breaks_over_pairings_in_either_order(tmp_path, monkeypatch, reverse):
    subckt = read(tmp_path, INVERTERS, "three")
    found = {"first": (2, ["first"]), "second": (1, ["second"])}
    order = ["second", "first"] if reverse else ["first", "second"]
    monkeypatch.setattr(arrangement, "pairings", lambda devices: iter(order))
    monkeypatch.setattr(arrangement, "fewest_breaks", lambda devices, columns: found[columns])
    assert arrangement.study(subckt) == (1, ["second"])


def test_more_pmos_than_nmos_on_a_gate_is_refused(tmp_path):
    text = INVERTERS.replace("MN2 W C VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1\n", "")
    with pytest.raises(arrangement.ArrangementError, match="gate net C has more PMOS than NMOS"):
        arrangement.study(read(tmp_path, text, "three"))


def test_missing_and_garbled_cdl_exit_1(tmp_path, capsys):
    assert arrangement.main([str(tmp_path / "none.cdl"), "--cell", "none"]) == 1
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(".SUBCKT garbled A VDD VSS\nMN0 A A VSS sg13_lv_nmos w=abc l=130n\n.ENDS\n")
    assert arrangement.main([str(garbled), "--cell", "garbled"]) == 1
    assert "arrangement:" in capsys.readouterr().err
