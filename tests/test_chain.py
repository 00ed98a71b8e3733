import importlib.util
import os

import pytest

import second_deck
from ucan import ROOT, cdl, characterise, fanout, liberty, weak

spec = importlib.util.spec_from_file_location("chain_bench", ROOT / "benches" / "chain.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"
CELL = "ucan_fa14_1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"


def sample(value, stage=1, name="S"):
    return bench.Sample(value, stage, name, "A rising into A&!B&!CI (step 1)", "nor4", "held0")


# RATED PERIOD

@pytest.mark.parametrize("value, rounded", [(3.4499, 3.45), (3.45, 3.45), (3.4501, 3.5)])
def test_rounding_either_side_of_a_step(value, rounded):
    assert bench.round_up(value) == pytest.approx(rounded, abs=1e-9)


@pytest.mark.parametrize("sums", [
    [("slow_1p08V_125C", 3.62), ("slow_1p08V_m40C", 14.42)],
    [("slow_1p08V_m40C", 14.42), ("slow_1p08V_125C", 3.62)],
])
def test_larger_slow_corner_in_either_order(sums):
    corner, total, period = bench.rated_period(sums)
    assert (corner, total) == ("slow_1p08V_m40C", 14.42)
    assert period == pytest.approx(18.05)


def test_sum_against_a_hand_calculation():
    # Each delay table is base + slew + 10 x load (ns, pF), so the interpolation is exact. Transitions are
    # flat: S 0.11 rise, 0.21 fall; CO 0.41 rise, 0.06 fall. Pin capacitances A 2 fF, B 6 fF.
    # Stage 1 (A, B 0.05, CI 0.11 ns; S 2 fF, CO 6 fF): S fall from A when !B, 0.35 + 0.05 + 0.02 = 0.42
    # Stages 2, 3 (A 0.21, B 0.41): CO fall from B, 0.24 + 0.41 + 0.06 = 0.71
    # Stage 4 (both outputs 3 fF): S fall from B, 0.25 + 0.41 + 0.03 = 0.69
    library = liberty.read(CASES / "chain_slow.lib")
    stages, total = bench.chain_delays(library, CELL, {"A": 0.05, "B": 0.05, "CI": 0.11}, 0.003)
    assert [delay for _, _, delay, _ in stages] == pytest.approx([0.42, 0.71, 0.71, 0.69])
    assert stages[0][3] == "S cell_fall from A, when !B"
    assert stages[1][0] == pytest.approx({"A": 0.21, "B": 0.41, "CI": 0.11})
    assert total == pytest.approx(2.53)
    assert bench.rated_period([("case", total)])[2] == pytest.approx(3.2)


def test_a_point_outside_the_table_fails():
    library = liberty.read(CASES / "chain_slow.lib")
    with pytest.raises(bench.BenchError, match="outside the table"):
        bench.chain_delays(library, CELL, {"A": 0.05, "B": 0.05, "CI": 0.6}, 0.003)


def test_missing_liberty_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert bench.main(["--cell", CELL, "--rate", str(tmp_path / "none.lib"), str(CASES / "chain_slow.lib"),
                       "--work", str(tmp_path)]) == 1
    assert "none.lib" in capsys.readouterr().err


# WORST OUTPUT, LEAST MARGIN, SLOWEST SETTLE

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_output_and_least_margin_in_either_order(reverse):
    outputs = [sample(0.5, 2, "CO"), sample(12.5, 4, "S")]
    margins = [sample(31.0, 3, "X against MP12"), sample(-4.0, 1, "XN against MN5")]
    settles = [sample(1.5), sample(13.8, 4)]
    if reverse:
        outputs, margins, settles = outputs[::-1], margins[::-1], settles[::-1]
    figures, notes = bench.report({"outputs": outputs, "margins": margins, "settles": {("nor4", "held0"): settles}})
    assert figures == {"chain_outputs": "12.50", "chain_margin": "-4.00", "chain_settle_ns": "13.800"}
    assert notes[0].startswith("worst output: 12.50% of VDD from its rail, stage 4 S, after A rising")
    assert notes[1].startswith("least margin: -4.00% of VDD, stage 1 XN against MN5")


def test_no_sample_fails():
    with pytest.raises(bench.BenchError, match="no sample"):
        bench.worst([])


# DECKS WITHOUT NGSPICE

def chain():
    return bench.Chain(cdl.read(CDL, CELL))


def test_every_ci_net_carries_one_pin():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    found = chain()
    states = [(0, 0, 0), (1, 0, 0), (1, 1, 0)]
    saved = bench.saved_names(found)
    ports = bench.kit_ports(["sg13g2_inv_1", "sg13g2_nor4_1"])
    deck = bench.transient_deck([], NETLIST, found, "nor4", "toggled", states, 5.0, 1.2, saved, "data.txt", ports)
    known = {CELL: (found.subckt.ports, weak.diffusion_pins(found.subckt))}
    nets = fanout.count(fanout.spice_instances(deck, known), known)
    assert sorted(nets) == ["ci1", "ci2", "ci3", "ci4"]
    assert all(len(pins) == 1 for pins in nets.values())
    assert "x2 co2 s2 s1 co1 ci2 VDD VSS ucan_fa14_1" in deck


def test_a_pin_that_never_crosses_fails():
    found = chain()
    saved = bench.saved_names(found)
    column = {name: index + 1 for index, name in enumerate(saved)}
    rows = [[number * 0.1e-9] + [0.0] * len(saved) for number in range(101)]
    with pytest.raises(bench.BenchError, match="pin A of stage 1 does not cross VDD/2 within 2 ns of step 1"):
        bench.analyse(rows, column, found, {}, [(0, 0, 0), (1, 0, 0)], "nor4", "held0", 3.0, 1.2)


def fake_ngspice(monkeypatch, thresholds, data):
    def simulate(work, deck):
        if deck == "thresholds.sp":
            return thresholds
        (work / "chain.txt").write_text(data)
        return ""
    monkeypatch.setattr(bench.weak_bench, "simulate", simulate)
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)


THRESHOLDS = "".join(f"threshold{number} = 0.5\n" for number in range(40))


def garbled(kind):
    if kind == "empty":
        return ""
    if kind == "short":
        return "0 1 0\n"
    # A whole line whose last value is no number
    count = len(bench.saved_names(chain()))
    return " ".join(["0 1"] * (count - 1) + ["0 x"]) + "\n"


@pytest.mark.parametrize("kind, message", [
    ("empty", "no data"), ("short", "a line with 3 columns"), ("word", "not a number")])
def test_garbled_data_fails(tmp_path, capsys, monkeypatch, kind, message):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    data = garbled(kind)
    fake_ngspice(monkeypatch, THRESHOLDS, data)
    assert bench.main(["--cell", CELL, "--corner", "typ_1p20V_25C", "--period", "3", "--netlist", str(NETLIST),
                       "--work", str(tmp_path), "--jobs", "1"]) == 1
    assert message in capsys.readouterr().err


def test_missing_threshold_fails(tmp_path, capsys, monkeypatch):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    fake_ngspice(monkeypatch, "threshold0 = 0.5\n", "")
    assert bench.main(["--cell", CELL, "--corner", "typ_1p20V_25C", "--period", "3", "--netlist", str(NETLIST),
                       "--work", str(tmp_path)]) == 1
    assert "no threshold for reader" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    arguments = ["--cell", CELL, "--corner", "typ_1p20V_25C", "--period", "3", "--work", str(tmp_path)]
    assert bench.main(arguments + ["--netlist", str(tmp_path / "none.spice")]) == 1
    assert "none.spice: no such file" in capsys.readouterr().err
    assert bench.main(arguments) == 1
    assert "no netlist" in capsys.readouterr().err


# SECOND SIMULATION

def test_sampled_output_against_a_second_simulation(tmp_path):
    # A rises into A&!B&!CI with every CI held at 0 by sg13g2_nor4_1. The second deck finds when stage 1's S
    # reaches 30% of VDD after A's VDD/2 crossing; the bench, given that time as its period, must sample
    # S of stage 1 there, 70% of VDD from its rail.
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make layout first"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    vdd = 1.2
    body = [f".include {bench.weak_bench.stdcells()}",
            *[f"x{stage} co{stage} s{stage} s{stage - 1} co{stage - 1} ci{stage} VDD VSS {CELL}"
              for stage in (2, 3, 4)],
            "cs s4 0 3f", "cco co4 0 3f",
            f"vstim_a stim_a 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)", "xa a1 stim_a VDD VSS sg13g2_inv_1",
            f"vstim_b stim_b 0 {vdd}", "xb b1 stim_b VDD VSS sg13g2_inv_1",
            *[f"vstim_c{stage} stim_c{stage} 0 {vdd}\nxc{stage} ci{stage} stim_c{stage} VSS VSS VSS VDD VSS "
              f"sg13g2_nor4_1" for stage in (1, 2, 3, 4)],
            ".control", "tran 1p 4n 0 5p",
            f"meas tran edge when v(a1)={vdd / 2} rise=1",
            f"meas tran reach when v(s1)={0.3 * vdd} rise=1",
            "let period = reach - edge", "print period", ".endc"]
    (tmp_path / "second").mkdir()
    values = second_deck.simulate(tmp_path / "second", "second simulation of a chain of ucan_fa14_1", NETLIST,
                                  f"x1 co1 s1 a1 b1 ci1 VDD VSS {CELL}", "\n".join(body), vdd)
    period = values["period"] * 1e9

    corner = characterise.read_corner(ROOT / "signoff" / "ucan.limits.toml", "typ_1p20V_25C")
    header = [f".lib {os.environ['PDK_ROOT']}/{characterise.MODELS} {corner.models}", f".temp {corner.temp:g}",
              characterise.THREADS]
    results = bench.run(CDL, CELL, NETLIST, header, vdd, period, tmp_path / "bench", jobs=1, drivers=("nor4",),
                        modes=("held0",), states=[(0, 0, 0), (1, 0, 0)])
    found = [item for item in results["outputs"] if (item.stage, item.name) == (1, "S")]
    assert len(found) == 1
    # The bench's 19 ps largest step puts this steep point about 2% of VDD early; a 5 ps step agrees within 0.1%
    assert found[0].value == pytest.approx(70, abs=5)


# NODES SAMPLED

def test_inner_diffusion_node_is_sampled_and_stack_nodes_are_not():
    chain = bench.Chain(cdl.read(CDL, CELL))
    assert chain.inner == ["CIN"]
    assert not {"n0", "nr", "cn", "cp"} & set(chain.inner + chain.gates)
    assert all(f"v(x{stage}.CIN)" in bench.saved_names(chain) for stage in range(1, bench.STAGES + 1))


def test_a_weak_inner_node_that_reads_no_gate_fails(tmp_path):
    # CIN passed from CI through one NMOS that is always on, so that its 1 is weak
    path = tmp_path / "weak_inner.cdl"
    lines = [line for line in CDL.read_text().splitlines() if not line.startswith("MP5 ")]
    path.write_text("\n".join(lines).replace("MN6 CIN CI VSS VSS", "MN6 CIN VDD CI VSS") + "\n")
    chain = bench.Chain(cdl.read(path, CELL))
    with pytest.raises(bench.BenchError, match="CIN drives no gate and is weak"):
        for state in [(0, 0, 0), (0, 0, 1)]:
            chain.rail(state, "CIN")
