import importlib.util
import os
from pathlib import Path

import pytest

from ucan import ROOT, cdl, logic

spec = importlib.util.spec_from_file_location("weak_bench", ROOT / "benches" / "weak.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("count", [1, 2, 3])
def test_walk_takes_every_one_input_change_once(count):
    states = logic.walk(count)
    steps = list(zip(states, states[1:]))
    assert states[0] == states[-1] == (0,) * count
    assert len(steps) == count * 2 ** count
    assert len(set(steps)) == len(steps)
    assert all(sum(a != b for a, b in zip(before, after)) == 1 for before, after in steps)


def test_readers_of_the_xor_node():
    subckt = cdl.read(CASES / "xor4_stack.cdl", "xor4_stack")
    found = bench.readers(subckt, "X")
    assert [(kind, [device.name for device in devices]) for kind, *devices in found] == [("inverter", ["MN2", "MP2"])]


def test_pass_devices_are_readers_of_their_own():
    text = (CASES / "xor4.cdl").read_text().replace(".ENDS", "MN9 Q X A VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1\n.ENDS")
    found = bench.readers(cdl.parse(text, "xor4"), "X")
    assert [(kind, devices[0].name) for kind, *devices in found] == [("inverter", "MN2"), ("device", "MN9")]


@pytest.mark.parametrize("level, voltage, expected", [
    (0, 0.48, 0.12), (0, 0.72, -0.12), (1, 0.72, 0.12), (1, 0.48, -0.12)])
def test_signed_margin_by_level(level, voltage, expected):
    assert bench.signed(level, 0.6, voltage) == pytest.approx(expected)


@pytest.mark.parametrize("voltage, flagged", [(0.4799, False), (0.4801, True)])
def test_margin_just_either_side_of_ten_percent(voltage, flagged):
    vdd = 1.2
    assert (bench.signed(0, 0.6, voltage) < bench.FLAG * vdd) is flagged


def test_value_and_crossing_by_hand():
    rows = [[0.0, 0.0], [1e-9, 1.0], [2e-9, 0.0]]
    assert bench.value_at(rows, 1, 0.5e-9) == pytest.approx(0.5)
    assert bench.crossing(rows, 1, 0.0, 0.25) == pytest.approx(0.25e-9)
    assert bench.crossing(rows, 1, 1e-9, 0.25) == pytest.approx(1.75e-9)
    with pytest.raises(bench.BenchError, match="no sample at 3.000 ns"):
        bench.value_at(rows, 1, 3e-9)


@pytest.mark.parametrize("text, message", [("", "no data"), ("0 1 0\n", "a line with 3 columns for 2 vectors"),
                                           ("0 1 0 nan?\n", "not a number")])
def test_garbled_data_is_refused(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.read_data(path, ["v(a)", "v(b)"])


def test_missing_data_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="No such file"):
        bench.read_data(tmp_path / "absent.txt", ["v(a)"])


def test_missing_cdl_and_corner_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main(["--cell", "none", "--cdl", str(tmp_path / "none.cdl"), "--corner", "typ_1p20V_25C",
                       "--period", "5", "--work", str(tmp_path)]) == 1
    assert "none.cdl" in capsys.readouterr().err
    assert bench.main(["--cell", "xor4", "--cdl", str(CASES / "xor4.cdl"), "--period", "5",
                       "--work", str(tmp_path)]) == 1
    assert "no corner" in capsys.readouterr().err


def test_failed_ngspice_run_fails(tmp_path, capsys, monkeypatch):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'fake ngspice'\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    status = bench.main(["--cell", "xor4_stack", "--cdl", str(CASES / "xor4_stack.cdl"), "--corner",
                         "typ_1p20V_25C", "--period", "5", "--work", str(tmp_path / "work")])
    assert status == 1
    assert "ngspice failed" in capsys.readouterr().err


# RUNS ON THE KIT'S MODELS

def header(corner_name):
    from ucan import characterise
    corner = characterise.read_corner(ROOT / "signoff" / "ucan.limits.toml", corner_name)
    lines = [f".lib {Path(os.environ['PDK_ROOT']) / characterise.MODELS} {corner.models}",
             f".temp {corner.temp:g}", ".options num_threads=1"]
    return lines, corner.vdd


def run_case(tmp_path, name, corner_name, period):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    lines, vdd = header(corner_name)
    netlist = bench.cdl_as_spice(CASES / f"{name}.cdl", tmp_path / f"{name}.spice")
    return bench.run(CASES / f"{name}.cdl", name, netlist, lines, vdd, period, tmp_path)


def test_keeperless_xor_fails_at_cold_slow(tmp_path):
    results = run_case(tmp_path, "xor4", "slow_1p08V_m40C", 10.0)
    assert results["margin"] < 10
    assert results["where"].startswith("X after ")


def test_finder_and_bench_agree_on_the_keeperless_xor(tmp_path):
    from ucan import weak
    report = weak.find(cdl.read(CASES / "xor4.cdl", "xor4"))
    unkept = {node for node in report.weak if node not in report.kept}
    assert run_case(tmp_path, "xor4", "typ_1p20V_25C", 10.0)["flagged"] == unkept == {"X"}


def test_finder_and_bench_agree_on_ucan_fa14_1(tmp_path):
    # The input-gated restore leaves X no weak level in any settled state
    from ucan import weak
    path = ROOT / "cells" / "ucan_fa14_1" / "ucan_fa14_1.cdl"
    report = weak.find(cdl.read(path, "ucan_fa14_1"))
    assert report.weak == {}
    lines, vdd = header("typ_1p20V_25C")
    netlist = bench.cdl_as_spice(path, tmp_path / "ucan_fa14_1.spice")
    results = bench.run(path, "ucan_fa14_1", netlist, lines, vdd, 3.45, tmp_path)
    assert results["flagged"] == set()
    assert (results["margin"], results["where"]) == (100.0, "no weak node")


def test_finder_and_bench_agree_on_ucan_fa14_1_without_its_restore(tmp_path):
    from ucan import weak
    text = (ROOT / "cells" / "ucan_fa14_1" / "ucan_fa14_1.cdl").read_text()
    path = tmp_path / "unrestored.cdl"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith(("MN5 ", "MN13 "))) + "\n")
    report = weak.find(cdl.read(path, "ucan_fa14_1"))
    assert set(report.weak) == {"X"} and not report.kept
    lines, vdd = header("typ_1p20V_25C")
    netlist = bench.cdl_as_spice(path, tmp_path / "ucan_fa14_1.spice")
    results = bench.run(path, "ucan_fa14_1", netlist, lines, vdd, 3.45, tmp_path)
    assert "X" in results["flagged"]


@pytest.mark.parametrize("margin, status", [(9.99, 1), (10.01, 0)])
def test_require_just_either_side_of_the_limit(tmp_path, monkeypatch, capsys, margin, status):
    fixed = {"margin": margin, "output_error": 0.0, "flagged": set(), "settle": 1.0, "where": "X"}
    monkeypatch.setattr(bench, "run", lambda *arguments: fixed)
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main(["--cell", "xor4", "--cdl", str(CASES / "xor4.cdl"), "--corner", "typ_1p20V_25C",
                       "--period", "4", "--work", str(tmp_path), "--require", "10"]) == status
    assert f"weak_margin = {margin:.2f}" in capsys.readouterr().out
