import os
from pathlib import Path

import pytest

import second_deck
from ucan import characterise, liberty

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "ucan_typ_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "ucan_fa14_1.spice"
VDD = 1.2


def a_to_co_fall(folder, b, ci):
    """A falls from a settled start with B and CI held: CO's 50% delay (s) at the grid's least slew and load.

    A deck of its own, not the characteriser's: the transient starts from the operating point with
    A high, so X has settled before the edge.
    """
    ramp = characterise.SLEWS[0] * 1e-9 / 0.6
    values = second_deck.simulate(folder, "ucan_fa14_1 A to CO falling from a settled start", NETLIST,
                                  "xdut CO S A B CI VDD VSS ucan_fa14_1", "\n".join([
                                      f"va A 0 pwl(0 {VDD} 1n {VDD} {1e-9 + ramp} 0)",
                                      f"vb B 0 {VDD * b}",
                                      f"vci CI 0 {VDD * ci}",
                                      "cco CO 0 1f",
                                      "cs S 0 1f",
                                      ".control",
                                      "tran 1p 3n 0 2p",
                                      f"meas tran in_f when v(A)={VDD / 2} fall=1",
                                      f"meas tran co_f when v(CO)={VDD / 2} fall=1",
                                      ".endc"]), VDD)
    assert {"in_f", "co_f"} <= set(values), values
    return values["co_f"] - values["in_f"]


def test_a_to_co_fall_table_holds_the_slower_side_state(tmp_path):
    # The table's least-slew, least-load entry against the slower of both side states from a settled start
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make layout first"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    cell = liberty.read(LIBERTY).one("cell", "ucan_fa14_1")
    arcs = [arc for arc in cell.one("pin", "CO").find("timing")
            if arc.attributes["related_pin"] == "A" and "when" not in arc.attributes]
    assert len(arcs) == 1
    table = arcs[0].one("cell_fall").values()[0][0] * 1e-9

    first, second = tmp_path / "b1ci0", tmp_path / "b0ci1"
    first.mkdir()
    second.mkdir()
    delays = [a_to_co_fall(first, 1, 0), a_to_co_fall(second, 0, 1)]
    assert delays[0] != pytest.approx(delays[1], rel=0.05), delays
    assert table == pytest.approx(max(delays), rel=0.03), (table, delays)
