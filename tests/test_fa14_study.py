import os
import sys
from pathlib import Path

import pytest

import second_deck
from ucan import library, logic

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fa14_study  # noqa: E402

VDD = 1.2
CANDIDATE = ROOT / "cells" / "ucan_fa14_1" / "candidates" / "gated.cdl"


def settled_values(cell, states):
    """Measurements of a glitch walk in which every output sits on its rail throughout."""
    values = {}
    for number in range(1, len(states)):
        state = dict(zip(cell.inputs, states[number]))
        for output in cell.outputs:
            level = VDD * cell.value(output, state)
            before = VDD * cell.value(output, dict(zip(cell.inputs, states[number - 1])))
            values[f"end{number}_{output}".lower()] = level
            values[f"high{number}_{output}".lower()] = max(level, before)
            values[f"low{number}_{output}".lower()] = min(level, before)
    return values


@pytest.fixture
def half_adder():
    cell = library.load("ucan_ha_1")
    return cell, logic.walk(len(cell.inputs))


def held_steps(cell, states, output, level):
    return [number for number in range(1, len(states))
            if cell.value(output, dict(zip(cell.inputs, states[number]))) == level
            and cell.value(output, dict(zip(cell.inputs, states[number - 1]))) == level]


@pytest.mark.parametrize("order", [(0.30, 0.55), (0.55, 0.30)])
def test_deepest_glitch_is_taken_in_either_order(half_adder, order):
    cell, states = half_adder
    values = settled_values(cell, states)
    first, second = held_steps(cell, states, "CO", 0)[:2]
    values[f"high{first}_co"], values[f"high{second}_co"] = order
    depth, change = fa14_study.glitches(values, states, cell, VDD, "test")["CO"]
    assert depth == pytest.approx(0.55 / VDD * 100)
    deepest = first if order[0] > order[1] else second
    assert change.startswith(next(pin for pin, old, new in zip(cell.inputs, states[deepest - 1], states[deepest])
                                  if old != new))


def test_a_dip_of_a_high_output_counts():
    cell = library.load("ucan_maj3_1")
    states = logic.walk(len(cell.inputs))
    values = settled_values(cell, states)
    number = held_steps(cell, states, "X", 1)[0]
    values[f"low{number}_x"] = 0.2 * VDD
    assert fa14_study.glitches(values, states, cell, VDD, "test")["X"][0] == pytest.approx(80.0)


def test_full_swing_either_side_of_its_line():
    assert fa14_study.swing(fa14_study.FULL_SWING - 0.1) == "part"
    assert fa14_study.swing(fa14_study.FULL_SWING + 0.1) == "full"


def test_an_output_left_off_its_rail_fails(half_adder):
    cell, states = half_adder
    values = settled_values(cell, states)
    values["end3_s"] = VDD / 2
    with pytest.raises(fa14_study.StudyError, match="end of the step"):
        fa14_study.glitches(values, states, cell, VDD, "test")


def test_a_missing_measurement_fails(half_adder, tmp_path):
    cell, states = half_adder
    values = settled_values(cell, states)
    del values["high2_co"]
    with pytest.raises(Exception, match="no value for high2_CO"):
        fa14_study.glitches(values, states, cell, VDD, "test")


def test_glitch_against_a_second_simulation(tmp_path):
    # CO's dip when A rises with B = CI = 0, from the study's walk and from a deck of its own
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    work = tmp_path / "study"
    kit = fa14_study.kit_schematics(work / "kit", ["sg13g2_inv_1"])
    netlist = fa14_study.schematic(CANDIDATE, work).resolve()
    cell = library.load("ucan_fa14_1", CANDIDATE)
    deepest = fa14_study.glitch_run(cell, "ucan_fa14_1", [netlist, (kit / "sg13g2_inv_1.spice").resolve()],
                                    "typ_1p20V_25C", work / "glitch", kit)
    depth, change = deepest["CO"]
    assert change == "A rise (A&!B&!CI)"

    inverter = (kit / "sg13g2_inv_1.spice").resolve()
    loads = [f"xl{output}{copy} l{output}{copy} {output} vdrive VSS sg13g2_inv_1"
             for output in ("CO", "S") for copy in range(4)]
    second = tmp_path / "second"
    second.mkdir()
    values = second_deck.simulate(second, "second simulation of CO's dip", netlist,
                                  "xdut CO S A B CI VDD VSS ucan_fa14_1", "\n".join([
                                      f".include {inverter}",
                                      f"vdrive vdrive 0 {VDD}",
                                      f"vsa sa 0 pwl(0 {VDD} 1n {VDD} 1.02n 0)",
                                      f"vsb sb 0 {VDD}",
                                      f"vsc sc 0 {VDD}",
                                      "xda A sa vdrive VSS sg13g2_inv_1",
                                      "xdb B sb vdrive VSS sg13g2_inv_1",
                                      "xdc CI sc vdrive VSS sg13g2_inv_1",
                                      *loads,
                                      ".control",
                                      "tran 1p 4n 0 5p",
                                      "meas tran top max v(CO) from=0.9n to=4n",
                                      ".endc"]), VDD)
    assert depth == pytest.approx(values["top"] / VDD * 100, rel=0.03)
