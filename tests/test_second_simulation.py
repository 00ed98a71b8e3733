import os
from pathlib import Path

import pytest

import second_deck
from ucan import characterise, liberty

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "ucan_typ_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "ucan_ha_1.spice"
VDD = 1.2


@pytest.fixture(scope="module")
def typical():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make layout first"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return liberty.read(LIBERTY).one("cell", "ucan_ha_1")


def simulate(folder, body):
    return second_deck.simulate(folder, "second simulation of ucan_ha_1", NETLIST,
                                "xdut CO S A B VDD VSS ucan_ha_1", body, VDD)


def test_leakage_of_one_state_against_an_operating_point(typical, tmp_path):
    values = simulate(tmp_path, "\n".join([
        f"va A 0 {VDD}",
        "vb B 0 0",
        ".control",
        "op",
        "let total = -(1.2 * i(vvdd) + 1.2 * i(va))",
        "print total",
        ".endc"]))
    simulated = values["total"] * 1e12

    written = [float(group.attributes["value"]) for group in typical.find("leakage_power")
               if group.attributes["when"] == "A&!B"]
    assert len(written) == 1
    assert written[0] == pytest.approx(simulated, rel=0.02)


def test_switching_energy_of_one_event_against_a_whole_cycle(typical, tmp_path):
    # A up then down with B high: S falls then rises, CO rises then falls, 1 fF on each
    slew = characterise.SLEWS[0] * 1e-9
    ramp = slew / 0.6
    period = 8e-9
    values = simulate(tmp_path, "\n".join([
        f"va A 0 pwl(0 0 1n 0 {1e-9 + ramp} {VDD} {1e-9 + period / 2} {VDD} {1e-9 + period / 2 + ramp} 0)",
        f"vb B 0 {VDD}",
        "cs S 0 1f",
        "cco CO 0 1f",
        ".control",
        f"tran 1p {1e-9 + period} 0 2p",
        f"meas tran charge integ i(vvdd) from=1n to={1e-9 + period}",
        "meas tran low find i(vvdd) at=0.9n",
        f"meas tran high find i(vvdd) at={0.9e-9 + period / 2}",
        ".endc"]))
    supply = -VDD * values["charge"]
    static = -VDD * (values["low"] + values["high"]) * period / 2
    loads = 2 * 1e-15 * VDD ** 2
    simulated = (supply - static - loads) * 1e12

    written = 0.0
    for output in ("S", "CO"):
        groups = [group for group in typical.one("pin", output).find("internal_power")
                  if group.attributes.get("related_pin") == "A" and group.attributes.get("when") == "B"]
        assert len(groups) == 1
        written += groups[0].one("rise_power").values()[0][0] + groups[0].one("fall_power").values()[0][0]
    assert written == pytest.approx(simulated, rel=0.05)
