import importlib.util
import os
import tomllib
from pathlib import Path

import pytest

import second_deck
from ucan import ROOT, cdl, characterise, library

spec = importlib.util.spec_from_file_location("compare_bench", ROOT / "benches" / "compare.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / "ucan.limits.toml"
VDD = 1.2


def typical_models():
    corner = characterise.read_corner(LIMITS, "typ_1p20V_25C")
    return [f".lib {Path(os.environ['PDK_ROOT']) / characterise.MODELS} {corner.models}", f".temp {corner.temp:g}"]


def built(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: run make layout first"
    return path


# WORST ARC

@pytest.mark.parametrize("delays", [
    [("A rise (B=0)", 120e-12), ("B fall (A=1)", 130e-12)],
    [("B fall (A=1)", 130e-12), ("A rise (B=0)", 120e-12)],
])
def test_worst_arc_is_the_slowest_in_either_order(delays):
    assert bench.worst(delays) == ("B fall (A=1)", 130e-12)


def test_worst_of_no_arc_fails():
    with pytest.raises(bench.BenchError, match="no arc"):
        bench.worst([])


def test_sensitising_arcs_of_the_half_adder():
    cell = library.load("ucan_ha_1", ROOT / "cells" / "ucan_ha_1" / "ucan_ha_1.cdl")
    found = {(pin, tuple(side.items())): follow for pin, side, follow in bench.arcs(cell)}
    assert found == {("A", (("B", 0),)): ["S"], ("A", (("B", 1),)): ["CO", "S"],
                     ("B", (("A", 0),)): ["S"], ("B", (("A", 1),)): ["CO", "S"]}


# LIMITS

@pytest.mark.parametrize("ratio, ratio_limit, verdict", [
    (0.999, 1.00, "pass"), (1.001, 1.00, "fail"),
    (1.249, 1.25, "pass"), (1.251, 1.25, "fail"),
])
def test_ratio_either_side_of_its_limit(ratio, ratio_limit, verdict):
    assert bench.judge(ratio, ratio_limit) == verdict


def test_weak_level_cell_takes_the_looser_limit():
    candidates = ROOT / "cells" / "ucan_fa14_1" / "candidates"
    assert bench.limit(cdl.read(candidates / "drawn.cdl", "ucan_fa14_1")) == 1.25
    assert bench.limit(cdl.read(ROOT / "cells/ucan_fa_1/ucan_fa_1.cdl", "ucan_fa_1")) == 1.00


def test_input_gated_restore_takes_the_static_limit():
    assert bench.limit(cdl.read(ROOT / "cells/ucan_fa14_1/ucan_fa14_1.cdl", "ucan_fa14_1")) == 1.00


def test_every_output_has_a_spec_row_at_its_limit():
    rows = {row["figure"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    for name in bench.COMPOSITIONS:
        cdl_path = ROOT / "cells" / name / f"{name}.cdl"
        cell = library.load(name, cdl_path)
        for output in cell.outputs:
            row = rows[f"compare_{name}.{output}_delay_ratio"]
            assert row["max"] == bench.limit(cdl.read(cdl_path, name))


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("netlist, message", [
    ("missing.spice", "missing.spice"),
    (CASES / "compare_other_cell.spice", "no subcircuit ucan_ha_1"),
    (CASES / "compare_garbled.spice", "ngspice failed"),
])
def test_missing_or_garbled_netlist_fails(netlist, message, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    built("sg13g2_inv_1")
    status = bench.main(["--cell", "ucan_ha_1", "--corner", "typ_1p20V_25C", "--netlist", str(tmp_path / netlist),
                         "--work", str(tmp_path / "work")])
    assert status == 1
    assert message in capsys.readouterr().err


def test_composition_wired_wrong_fails(tmp_path, monkeypatch):
    # S and CO exchanged: the and2 drives S and the xor2 drives CO
    wrong = [("sg13g2_and2_1", {"X": "S", "A": "A", "B": "B"}), ("sg13g2_xor2_1", {"X": "CO", "A": "A", "B": "B"})]
    monkeypatch.setitem(bench.COMPOSITIONS, "ucan_ha_1", wrong)
    cell = library.load("ucan_ha_1", ROOT / "cells" / "ucan_ha_1" / "ucan_ha_1.cdl")
    with pytest.raises(bench.BenchError, match="composition .* where the function gives"):
        bench.compare(cell, built("ucan_ha_1"), EXTRACTED, typical_models(), VDD, tmp_path)


def test_composition_missing_a_kit_pin_fails():
    cell = library.load("ucan_ha_1", ROOT / "cells" / "ucan_ha_1" / "ucan_ha_1.cdl")
    parts = [("sg13g2_xor2_1", {"X": "S", "A": "A"})]
    with pytest.raises(bench.BenchError, match="sg13g2_xor2_1 has ports"):
        bench.composition_subckt(cell, parts, {"sg13g2_xor2_1": ["X", "A", "B", "VDD", "VSS"]})


@pytest.mark.parametrize("voltage, verdict", [(0.05, "ok"), (0.6, "unsettled"), (1.15, "wrong")])
def test_output_levels(voltage, verdict):
    if verdict == "wrong":
        with pytest.raises(bench.BenchError, match="where the function gives 0"):
            bench.check_level(voltage, 0, VDD, "S")
    else:
        assert bench.check_level(voltage, 0, VDD, "S") == verdict


# SECOND DECK

HALF_ADDER_WALK = ["00", "01", "11", "10", "00", "10", "11", "01", "00"]  # A then B
STEP = 2.0  # ns


def second_deck_lines(cell):
    """ucan_ha_1 in two fixtures of its own: S after A rises and falls with B low, and a walk."""
    inverter = "sg13g2_inv_1"
    lines = [f".include {built(inverter)}", "vdrive vdrive 0 1.2"]

    def fixture(tag, waves):
        nets = {"VDD": f"vdd_{tag}", "VSS": "0"}
        nets.update({pin: f"{pin.lower()}_{tag}" for pin in cell.inputs + cell.outputs})
        rows = [f"vsupply_{tag} vdd_{tag} 0 1.2",
                f"xcell_{tag} {' '.join(nets[port] for port in cell.ports)} ucan_ha_1"]
        for pin in cell.inputs:
            rows += [f"vin_{tag}_{pin} in_{tag}_{pin} 0 {waves[pin]}",
                     f"xdrive_{tag}_{pin} {nets[pin]} in_{tag}_{pin} vdrive 0 {inverter}"]
        for output in cell.outputs:
            rows += [f"xload_{tag}_{output}{copy} sink_{tag}_{output}{copy} {nets[output]} vdrive 0 {inverter}"
                     for copy in range(4)]
        return rows

    # Drivers invert, so a pin rises when its driver's input falls
    lines += fixture("rise", {"A": "pwl(0 1.2 1n 1.2 1.02n 0)", "B": "dc 1.2"})
    lines += fixture("fall", {"A": "pwl(0 0 1n 0 1.02n 1.2)", "B": "dc 1.2"})
    walk_waves = {}
    for index, pin in enumerate(("A", "B")):
        points = [f"0 {1.2 * (1 - int(HALF_ADDER_WALK[0][index]))}"]
        for number in range(1, len(HALF_ADDER_WALK)):
            old, new = HALF_ADDER_WALK[number - 1][index], HALF_ADDER_WALK[number][index]
            if old != new:
                time_ = 1 + (number - 1) * STEP
                points += [f"{time_}n {1.2 * (1 - int(old))}", f"{time_ + 0.02}n {1.2 * (1 - int(new))}"]
        walk_waves[pin] = "pwl(" + " ".join(points) + ")"
    lines += fixture("walk", walk_waves)
    end = 1 + (len(HALF_ADDER_WALK) - 1) * STEP
    lines += [".control", f"tran 1p {end}n 0 5p",
              "meas tran rise_delay trig v(a_rise) val=0.6 rise=1 targ v(s_rise) val=0.6 cross=1",
              "meas tran fall_delay trig v(a_fall) val=0.6 fall=1 targ v(s_fall) val=0.6 cross=1",
              f"meas tran walk_charge integ i(vsupply_walk) from=1n to={end}n",
              ".endc"]
    return "\n".join(lines)


def test_one_delay_and_the_charge_against_a_deck_of_their_own(tmp_path):
    cell = library.load("ucan_ha_1", ROOT / "cells" / "ucan_ha_1" / "ucan_ha_1.cdl")
    assert cell.ports[-2:] == ["VDD", "VSS"]
    netlist = built("ucan_ha_1")
    _, _, sides = bench.compare(cell, netlist, EXTRACTED, typical_models(), VDD, tmp_path / "bench")
    delays, charge, leakage = sides["cell"]
    bench_delay = dict(delays["S"])["A rise (B=0)"]

    folder = tmp_path / "second"
    folder.mkdir()
    # The deck's own instance line is unused: every fixture instantiates the cell itself
    values = second_deck.simulate(folder, "second deck of the compare bench", netlist.resolve(),
                                  "* no shared instance", second_deck_lines(cell), VDD)
    # Both decks simulate the same netlists, so they agree far inside 0.5%. The other edge must lie
    # outside twice that, or the check could not see a swapped edge.
    assert bench_delay == pytest.approx(values["rise_delay"], rel=0.005)
    assert abs(values["fall_delay"] - bench_delay) > 0.01 * bench_delay
    assert charge == pytest.approx(-values["walk_charge"] / (len(HALF_ADDER_WALK) - 1), rel=0.03)

    # Leakage without loads: the four static states with ideal sources on the pins, averaged here
    lines = []
    for number, (a, b) in enumerate(((0, 0), (0, 1), (1, 0), (1, 1))):
        nets = {"VDD": f"vdd{number}", "VSS": "0", "A": f"a{number}", "B": f"b{number}", "S": f"s{number}",
                "CO": f"co{number}"}
        lines += [f"vsupply{number} vdd{number} 0 1.2", f"va{number} a{number} 0 {1.2 * a}",
                  f"vb{number} b{number} 0 {1.2 * b}",
                  f"xcell{number} {' '.join(nets[port] for port in cell.ports)} ucan_ha_1"]
    lines += [".control", "op", "let total = -(i(vsupply0) + i(vsupply1) + i(vsupply2) + i(vsupply3))",
              "print total", ".endc"]
    folder = tmp_path / "leakage"
    folder.mkdir()
    values = second_deck.simulate(folder, "leakage of the four static states", netlist.resolve(), "* no shared instance",
                                  "\n".join(lines), VDD)
    assert leakage[1] == pytest.approx(values["total"] / 4 * VDD, rel=0.02)


def test_area_ratio_of_the_majority_gate_by_hand(monkeypatch, capsys, tmp_path):
    # 8 sites against nand2_1, nand2_1 and o21ai_1 (4, 4 and 5 sites of 0.48 um by 3.78 um)
    site = 0.48 * 3.78
    kit = bench.kit_area(Path(os.environ["PDK_ROOT"]) / bench.KIT_LEF, "sg13g2_o21ai_1")
    assert kit == pytest.approx(5 * site)
    assert bench.kit_area(Path(os.environ["PDK_ROOT"]) / bench.KIT_LEF, "sg13g2_nand2_1") == pytest.approx(4 * site)
    assert characterise.lef_area(ROOT / "cells/ucan_maj3_1/ucan_maj3_1.lef") == pytest.approx(8 * site)


def test_kit_area_of_a_missing_macro_fails(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text("MACRO sg13g2_inv_1\n  CLASS CORE ;\nEND sg13g2_inv_1\n")
    with pytest.raises(bench.BenchError, match="no SIZE of sg13g2_inv_1"):
        bench.kit_area(lef, "sg13g2_inv_1")
    with pytest.raises(bench.BenchError, match="no SIZE of sg13g2_nand2_1"):
        bench.kit_area(lef, "sg13g2_nand2_1")
