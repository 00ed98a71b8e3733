import importlib.util
import itertools
import tomllib

import pytest

from ucan import ROOT, characterise, library

spec = importlib.util.spec_from_file_location("history_bench", ROOT / "benches" / "history.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "ucan.limits.toml"
CONFIGURATION = ROOT / "signoff" / "ucan.toml"
CELLS = ("ucan_maj3_1", "ucan_fa_1", "ucan_fa14_1", "ucan_ha_1")
LIBERTY_CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C"]


def half_adder():
    return library.load("ucan_ha_1", ROOT / "cells" / "ucan_ha_1" / "ucan_ha_1.cdl")


# SPREAD AND THE SLOWEST HISTORY

ARC = ((0, 1), 0)                        # A rises with B = 1
AFTER_B = ((0, 0), 1)                    # B rose with A = 0
AFTER_A = ((1, 1), 0)                    # A fell with B = 1


@pytest.mark.parametrize("history", [
    [(AFTER_B, 120e-12), (AFTER_A, 130e-12)],
    [(AFTER_A, 130e-12), (AFTER_B, 120e-12)],
])
def test_slowest_history_in_either_order(history):
    assert bench.slowest(history) == (AFTER_A, 130e-12)


def test_slowest_of_no_history_fails():
    with pytest.raises(bench.BenchError, match="no history"):
        bench.slowest([])


@pytest.mark.parametrize("slowest_ps, verdict", [(109.99, "pass"), (110.01, "fail")])
def test_spread_either_side_of_ten_percent(slowest_ps, verdict):
    settled = {(ARC, "S"): 100e-12, (ARC, "CO"): 50e-12}
    found = {(ARC, "S"): [(AFTER_B, 104e-12), (AFTER_A, slowest_ps * 1e-12)],
             (ARC, "CO"): [(AFTER_B, 50e-12), (AFTER_A, 51e-12)]}
    spread, change, output, previous, delay, settled_delay = bench.worst_spread(settled, found)
    assert (change, output, previous) == (ARC, "S", AFTER_A)
    assert spread == pytest.approx(slowest_ps - 100)
    assert bench.judge(spread) == verdict


def test_spread_of_an_arc_missing_from_the_walk_fails():
    with pytest.raises(bench.BenchError, match="no history"):
        bench.worst_spread({(ARC, "S"): 100e-12}, {})


def test_every_cell_has_a_bench_and_a_row_at_the_limit():
    benches = {entry["name"]: entry for entry in tomllib.loads(CONFIGURATION.read_text())["bench"]}
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    for cell in CELLS:
        assert benches[f"history_{cell}"]["command"] == f"python3 benches/history.py --cell {cell}"
        row = rows[f"history_{cell}"]
        assert row["figure"] == f"history_{cell}.spread_pct"
        assert row["max"] == bench.LIMIT
        assert row["corners"] == LIBERTY_CORNERS


# THE WALK

@pytest.mark.parametrize("count", [1, 2, 3])
def test_walk_holds_every_pair_of_changes_exactly_once(count):
    changes = bench.line_walk(count)
    pairs = list(zip(changes, changes[1:]))
    every = {((state, first), (bench.toggle(state, first), second))
             for state in itertools.product((0, 1), repeat=count)
             for first in range(count) for second in range(count)}
    assert len(pairs) == count * 2 ** count * count
    assert set(pairs) == every
    assert len(set(pairs)) == len(pairs)
    assert changes[0][0] == (0,) * count
    assert changes[-1] == changes[0]
    assert bench.walk_states(changes)[-2] == changes[0][0]


def test_walk_of_two_inputs_takes_successors_in_pin_order():
    # States as A then B; the walk holds 16 pairs in 17 changes
    states = ["".join(map(str, state)) for state in bench.walk_states(bench.line_walk(2))]
    assert states == ["00", "10", "00", "10", "11", "01", "11", "01", "00",
                      "01", "11", "10", "11", "10", "00", "01", "00", "10"]


# INPUTS THAT MUST FAIL

def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    status = bench.main(["--cell", "ucan_ha_1", "--corner", "typ_1p20V_25C",
                         "--netlist", str(tmp_path / "missing.spice"), "--work", str(tmp_path / "work")])
    assert status == 1
    assert "missing.spice" in capsys.readouterr().err


def garbled_log():
    return (CASES / "history_garbled.log").read_text()


def test_garbled_log_fails_in_the_reader():
    with pytest.raises(bench.BenchError, match="unparsed line 'w7_s_cross"):
        bench.read_log(garbled_log())


def test_garbled_log_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(bench.ngspice, "run", lambda work, deck: garbled_log())
    status = bench.main(["--cell", "ucan_ha_1", "--corner", "typ_1p20V_25C",
                         "--netlist", str(ROOT / "build" / "extracted" / "ucan_ha_1.spice"),
                         "--work", str(tmp_path / "work")])
    assert status == 1
    captured = capsys.readouterr()
    assert "unparsed line" in captured.err
    assert "spread_pct" not in captured.out


def test_repaired_log_reads_and_a_failed_measurement_fails():
    cell = half_adder()
    changes = bench.line_walk(2)
    repaired = garbled_log().replace("=  7.156w7_s_delay", "=  7.156822e-09\nw7_s_delay")
    steps, late = bench.read_walk(bench.read_log(repaired), cell, changes, 1.2, "walk")
    assert not late
    assert dict(((number, output), delay) for number, _, output, delay in steps)[7, "S"] == pytest.approx(89.022e-12)

    failed = garbled_log().replace("w7_s_cross          =  7.156w7_s_delay = 8.9022000000e-11",
                                   " meas tran w7_s_cross when v(s)=0.6 cross=LAST from=7.052300n "
                                   "to=8.052300n failed!")
    with pytest.raises(bench.BenchError, match="failed"):
        bench.read_walk(bench.read_log(failed), cell, changes, 1.2, "walk")


# ONE REAL RUN

def test_half_adder_at_the_typical_corner(tmp_path):
    netlist = ROOT / "build" / "extracted" / "ucan_ha_1.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make layout first"
    cell = half_adder()
    model_lines, vdd, _ = characterise.bench_models("typ_1p20V_25C", LIMITS)
    settled, steps, changes, period = bench.measure(cell, netlist, model_lines, vdd, tmp_path, jobs=2)
    assert period == bench.PERIOD
    assert len(settled) == 8 + 4  # S on every change, CO where the other input is high

    # The first change starts from the operating point, as its settled arc does
    for number, change, output, delay in steps:
        if number == 0:
            assert delay == pytest.approx(settled[change, output], rel=0.001)

    found = bench.histories(steps, changes)
    assert all(len(found[key]) == len(cell.inputs) for key in settled)
    figures, notes = bench.report(cell, settled, steps, changes, period)
    assert -1 < figures["spread_pct"] < bench.LIMIT
    assert notes[0].startswith("worst arc: ")
