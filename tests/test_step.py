import importlib.util
import os
import tomllib
from pathlib import Path

import pytest

from ucan import ROOT, cdl, characterise, liberty, library

import second_deck

spec = importlib.util.spec_from_file_location("step_bench", ROOT / "benches" / "step.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"
FIRST_STEP = CASES / "step_first_step.lib"
LIMITS = ROOT / "signoff" / "ucan.limits.toml"
CONFIGURATION = ROOT / "signoff" / "ucan.toml"
CELL = "ucan_fa14_1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
CELLS = ["ucan_maj3_1", "ucan_fa_1", "ucan_fa14_1", "ucan_ha_1"]
LIBERTY_CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C"]
SLOWEST_MIDDLE = (6, 3)


def entry(value, kind="fall_transition", point=SLOWEST_MIDDLE, when="A&!CI", sense="negative_unate"):
    return bench.Entry("S", "B", when, sense, kind, point, value)


def judged(value, reference):
    return bench.Judged(entry(value), reference, True)


@pytest.fixture
def cell():
    return library.load(CELL, CDL)


@pytest.fixture
def classes(cell):
    return characterise.classes(cdl.read(CDL, CELL), characterise.runs(cell))


@pytest.fixture
def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / characterise.MODELS).is_file():
        pytest.fail(f"no ihp-sg13g2 models under PDK_ROOT ({root or 'unset'})")
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make layout first"
    return root


# BOUND AND THE WORST ENTRY

@pytest.mark.parametrize("value, reference, verdict", [
    (0.1049, 0.100, "pass"),    # just inside 5%
    (0.1051, 0.100, "fail"),    # just past 5% and past 2 ps
    (0.0319, 0.030, "pass"),    # 6.3% but within 2 ps
    (0.0321, 0.030, "fail"),    # just past 2 ps and past 5%
    (0.0949, 0.100, "fail"),    # the other sense
])
def test_bound_just_either_side(value, reference, verdict):
    assert bench.judge(judged(value, reference).ratio) == verdict


@pytest.mark.parametrize("order", [1, -1])
def test_worst_entry_in_either_order(order):
    small, large = judged(0.1030, 0.100), judged(0.0960, 0.100)
    assert bench.worst([small, large][::order]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError, match="no entry to judge"):
        bench.worst([])


def test_report_gives_the_worst_entry():
    items = [judged(0.1030, 0.100), judged(0.1420, 0.1353)]
    figures, notes = bench.report(items, {SLOWEST_MIDDLE: 0.00631}, {SLOWEST_MIDDLE: 0.0458})
    assert figures["step_error"] == pytest.approx((0.1420 - 0.1353) / (0.05 * 0.1353))
    assert figures["step_error_pct"] == pytest.approx(100 * (0.1420 - 0.1353) / 0.1353)
    assert notes[0].startswith("point (6, 3): 2 entries, 2 of them with the characteriser's first step (45.8 ps)")
    assert notes[1].startswith("B to S fall_transition when A&!CI at 2.5074 ns, 64.8 fF: Liberty 142.00 ps")


# LIBERTY

def test_entries_of_the_case(cell):
    found = bench.entries(bench.read_library(FIRST_STEP, "fast_1p32V_m40C"), cell)
    assert len(found) == len(bench.POINTS) * len(characterise.TABLES)
    values = {(item.kind, item.point): (item.value, edge) for item, edge in found}
    assert values[("fall_transition", SLOWEST_MIDDLE)] == pytest.approx((0.142267, 0.142267))
    assert values[("cell_fall", SLOWEST_MIDDLE)][1] == pytest.approx(0.142267)
    assert all(item.when == "A&!CI" and item.sense == "negative_unate" for item, _ in found)


def test_reference_step_is_a_twentieth_of_the_shortest_edge(cell):
    found = bench.entries(bench.read_library(FIRST_STEP, "fast_1p32V_m40C"), cell)
    steps = bench.reference_steps(found)
    for point, step in steps.items():
        shortest = min(edge for item, edge in found if item.point == point)
        assert step == pytest.approx(shortest / 20)


def test_reference_step_without_an_edge_fails():
    with pytest.raises(bench.BenchError, match="no positive 20 to 80% time at point"):
        bench.reference_steps([(entry(0.1), 0.1)], points=[(0, 3)])


def garbled(tmp_path, old, new):
    text = FIRST_STEP.read_text()
    assert old in text
    path = tmp_path / "ucan_fast_1p32V_m40C.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("rise_transition (TIMING_DELAY_7x7)", "rise_slew (TIMING_DELAY_7x7)", "0 rise_transition groups"),
    ('cell_fall (TIMING_DELAY_7x7) {\n          index_1 ("0.0186', 'cell_fall (TIMING_DELAY_7x7) {\n          index_1 ("0.0187',
     "not on the characteriser's grid"),
    ('"0.108217, 0.153443, ', '"0.153443, ', "not a 7 by 7 table"),
    ('related_pin : "B";', 'related_pin : "D";', "related_pin D"),
    ("timing_sense : negative_unate;", "timing_sense : unate;", "timing_sense unate"),
    ("timing () {", "arc () {", "no timing groups"),
    ("cell (ucan_fa14_1)", "cell (ucan_fa_1)", "0 cell groups named ucan_fa14_1"),
    ("0.108217, 0.153443", "0.108217, x0.153443", "values that are not numbers"),
])
def test_garbled_liberty_fails(tmp_path, cell, old, new, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.entries(bench.read_library(garbled(tmp_path, old, new), "fast_1p32V_m40C"), cell)


def test_liberty_of_another_corner_fails(tmp_path):
    path = garbled(tmp_path, "nom_voltage : 1.32;", "nom_voltage : 1.2;")
    with pytest.raises(bench.BenchError, match="nom_voltage is not 1.32"):
        bench.read_library(path, "fast_1p32V_m40C")
    with pytest.raises(bench.BenchError, match="not the Liberty of typ_1p20V_25C"):
        bench.read_library(FIRST_STEP, "typ_1p20V_25C")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="No such file"):
        bench.read_library(tmp_path / "ucan_fast_1p32V_m40C.lib", "fast_1p32V_m40C")


# SIDE STATES

@pytest.mark.parametrize("when, sense, expected", [
    ("A&!CI", "negative_unate", ["B_10"]),
    ("(!A&CI)|(A&!CI)", "negative_unate", ["B_01", "B_10"]),
    ("(!A&!CI)|(A&CI)", "positive_unate", ["B_00", "B_11"]),
    ("", "non_unate", ["B_00", "B_01", "B_10", "B_11"]),
])
def test_covered_side_states(classes, when, sense, expected):
    found = bench.covered(entry(0.1, when=when, sense=sense), list(classes), classes)
    assert sorted(run.label for run in found) == expected


@pytest.mark.parametrize("when, message", [("A&&", "does not parse"), ("A&!CI&D", "no value for pin D"),
                                           ("A&!A", "no side state of the cell meets it")])
def test_when_that_meets_nothing_fails(classes, when, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.covered(entry(0.1, when=when), list(classes), classes)


def test_entry_without_its_reference_fails(classes):
    with pytest.raises(bench.BenchError, match="no reference for B_10"):
        bench.judge_entries([(entry(0.1), 0.1)], {}, list(classes), classes, {SLOWEST_MIDDLE: 0.0458})


def test_reference_is_the_largest_over_the_group(classes):
    runs = list(classes)
    measured = {}
    for run in runs:
        if run.pin == "B":
            value = 0.130e-9 if run.label == "B_01" else 0.120e-9
            measured[(run, SLOWEST_MIDDLE)] = {"outputs": {"S": {"fall_transition": value}}}
    group = entry(0.1250, when="(!A&CI)|(A&!CI)")
    [item] = bench.judge_entries([(group, 0.125)], measured, runs, classes, {SLOWEST_MIDDLE: 0.0458})
    assert item.reference == pytest.approx(0.130)
    assert item.flagged
    [item] = bench.judge_entries([(group, 0.125)], measured, runs, classes, {SLOWEST_MIDDLE: 0.0120})
    assert not item.flagged


# ROWS

def test_benches_and_rows_of_every_cell():
    benches = {item["name"]: item for item in tomllib.loads(CONFIGURATION.read_text())["bench"]}
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    for name in CELLS:
        assert benches[f"step_{name}"]["command"] == f"python3 benches/step.py --cell {name}"
        row = rows[f"step_{name}"]
        assert row["figure"] == f"step_{name}.step_error"
        assert row["max"] == bench.LIMIT
        assert row["corners"] == LIBERTY_CORNERS


# SIMULATION

def run_main(arguments, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    status = bench.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_first_step_liberty_fails(kit, tmp_path, monkeypatch, capsys):
    arguments = ["--cell", CELL, "--corner", "fast_1p32V_m40C", "--netlist", str(NETLIST),
                 "--liberty", str(FIRST_STEP), "--work", str(tmp_path / "work")]
    status, out, err = run_main(arguments, monkeypatch, capsys)
    assert status == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["step_error"]) > 1.0
    assert ("* B to S fall_transition when A&!CI at 2.5074 ns, 64.8 fF: Liberty 142.27 ps, reference 135.3"
            in out)
    status, _, err = run_main(arguments + ["--require"], monkeypatch, capsys)
    assert status == 1
    assert "step error is" in err


def test_missing_netlist_fails(kit, tmp_path, monkeypatch, capsys):
    status, _, err = run_main(["--cell", CELL, "--corner", "fast_1p32V_m40C", "--liberty", str(FIRST_STEP),
                               "--netlist", str(tmp_path / "missing.spice")], monkeypatch, capsys)
    assert status == 1
    assert "no netlist" in err


def test_missing_corner_fails(kit, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    status, _, err = run_main(["--cell", CELL, "--netlist", str(NETLIST)], monkeypatch, capsys)
    assert status == 1
    assert "no corner" in err


def test_reference_against_a_half_picosecond_deck(kit, tmp_path, cell, classes):
    """S falling with A = 1 and CI = 0 as B rises at 2.5074 ns into 64.8 fF at typ_1p20V_25C: the bench's
    reference step against a deck of its own at a 0.5 ps step."""
    corner = characterise.read_corner(LIMITS, "typ_1p20V_25C")
    [run] = [run for run in classes if run.label == "B_10"]
    steps = {SLOWEST_MIDDLE: 0.130 / bench.REFERENCE_STEPS}
    measured, _ = bench.measure(cell, corner, NETLIST, None, [run], (), steps, tmp_path / "bench", 1, kit)
    reference = measured[(run, SLOWEST_MIDDLE)]["outputs"]["S"]["fall_transition"]

    folder = tmp_path / "second"
    folder.mkdir()
    ramp = characterise.SLEWS[6] / 0.6
    load = characterise.LOADS[3]
    values = second_deck.simulate(folder, "ucan_fa14_1 S falling as B rises", NETLIST.resolve(),
                                  "xdut CO S A B CI VDD VSS ucan_fa14_1", "\n".join([
                                      "va A 0 1.2",
                                      "vci CI 0 0",
                                      f"vb B 0 pwl(0 0 0.1n 0 {0.1 + ramp:.6g}n 1.2)",
                                      f"cs S 0 {load}p",
                                      f"cco CO 0 {load}p",
                                      ".control",
                                      "tran 0.5p 6n 0 0.5p",
                                      "meas tran f80 when v(S)=0.96 fall=1",
                                      "meas tran f20 when v(S)=0.24 fall=1",
                                      ".endc"]), 1.2)
    second = values["f20"] - values["f80"]
    assert 100e-12 < second < 200e-12
    assert reference == pytest.approx(second, rel=0.005)
