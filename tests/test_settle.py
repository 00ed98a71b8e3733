import importlib.util
import tomllib

import pytest

from ucan import ROOT, characterise, library, liberty

spec = importlib.util.spec_from_file_location("settle_bench", ROOT / "benches" / "settle.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "ucan.limits.toml"
CONFIGURATION = ROOT / "signoff" / "ucan.toml"
CELL = "ucan_fa14_1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
KIT_NETLISTS = ROOT / "build" / "extracted"
CORNER = "typ_1p20V_25C"
LIBERTY_CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C"]
A_RISE = ((0, 0, 0), 0)                    # A rises with B = CI = 0, which CO must hold at 0
B_RISE = ((0, 0, 0), 1)
THRESHOLDS = {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
              "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80, "slew_derate_from_library": 1}


def hold(change, settle, move, bound=0.230):
    return bench.Hold(change, "CO", "grid", move, settle, bound, bench.SLEW, bench.LOAD)


def built(path):
    assert path.is_file(), f"{path} is missing: run make layout first"
    return path


def run_main(arguments, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    status = bench.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# LIMIT AND THE WORST CASE

@pytest.mark.parametrize("settle, verdict", [(0.2299, "pass"), (0.2301, "fail")])
def test_ratio_either_side_of_one(settle, verdict):
    assert bench.judge(hold(A_RISE, settle, 100.0).ratio) == verdict


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_and_deepest_move_in_either_order(order):
    late, deep = hold(A_RISE, 0.280, 60.0), hold(B_RISE, 0.100, 101.0)
    slowest, deepest = bench.worst([late, deep][::order])
    assert (slowest, deepest) == (late, deep)


def test_report_names_the_slowest_case_or_none():
    cell = library.load(CELL, CDL)
    figures, notes = bench.report(cell, [hold(A_RISE, 0.0, 2.0), hold(B_RISE, 0.0, 1.0)], 1.0)
    assert figures == {"settle_ratio": 0.0, "hold_move_pct": 2.0}
    assert notes[-1].startswith("no held output crosses VDD/2")
    figures, notes = bench.report(cell, [hold(B_RISE, 0.0, 1.0), hold(A_RISE, 0.115, 2.0)], 1.0)
    assert figures["settle_ratio"] == pytest.approx(0.5)
    assert notes[-1].startswith("slowest: CO on A rise (B=0 CI=0)")


def test_worst_of_no_hold_case_fails():
    with pytest.raises(bench.BenchError, match="no hold case"):
        bench.worst([])


def test_bench_and_row_at_the_limit():
    benches = {entry["name"]: entry for entry in tomllib.loads(CONFIGURATION.read_text())["bench"]}
    row = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}[f"settle_{CELL}"]
    assert benches[f"settle_{CELL}"]["command"] == f"python3 benches/settle.py --cell {CELL}"
    assert row["figure"] == f"settle_{CELL}.settle_ratio"
    assert row["max"] == bench.LIMIT
    assert row["corners"] == LIBERTY_CORNERS


def test_hold_cases_of_the_full_adder():
    cases = bench.hold_cases(library.load(CELL, CDL))
    assert len(cases) == 12 and {output for _, output in cases} == {"CO"}
    assert (A_RISE, "CO") in cases and (B_RISE, "CO") in cases


# WAVEFORMS

def wave(points):
    """Rows of (time in s, pin, output) from (ps, pin volts, output volts)."""
    return [[time_ * 1e-12, pin, output] for time_, pin, output in points]


@pytest.mark.parametrize("points, last", [
    ([(0, 0, 0), (100, 1.2, 0), (200, 1.2, 1.2), (300, 1.2, 0), (400, 1.2, 0)], 250),
    ([(0, 0, 0), (100, 1.2, 1.2), (200, 1.2, 0), (300, 1.2, 0.9), (340, 1.2, 0.3), (400, 1.2, 0)], 320),
    ([(0, 0, 0), (100, 1.2, 0.5), (200, 1.2, 0.1), (400, 1.2, 0)], None),
])
def test_last_crossing_of_one_pulse_two_pulses_and_none(points, last):
    found = bench.last_crossing(wave(points), 2, 50e-12, 0.6)
    assert found == (None if last is None else pytest.approx(last * 1e-12))


def test_a_crossing_before_the_pin_is_not_counted():
    rows = wave([(0, 0, 0), (20, 0, 1.2), (40, 0, 0), (400, 1.2, 0)])
    assert bench.last_crossing(rows, 2, 100e-12, 0.6) is None


def test_pin_that_never_crosses_fails():
    cell = library.load(CELL, CDL)
    rows = [[time_ * 1e-12, 0.1, 0.0, 0.0] for time_ in range(0, 1200, 100)]
    with pytest.raises(bench.BenchError, match="does not cross VDD/2"):
        bench.read_run(rows, [1, 2, 3], cell, A_RISE, 1.2, THRESHOLDS, "case")



# BOUND

def small_library():
    return liberty.read(CASES / "chain_slow.lib")


@pytest.mark.parametrize("order", [1, -1])
def test_bound_by_hand_over_every_when_in_either_order(order):
    # A to S: fall bases 0.32 (B), 0.35 (!B) and 0.33 (default), each table base + slew + 10 x load
    found = small_library()
    pin = found.one("cell", CELL).one("pin", "S")
    pin.groups = pin.groups[::order]
    assert bench.bound(found, CELL, "A", "S", 0.21, 0.006) == pytest.approx(0.35 + 0.21 + 10 * 0.006)


@pytest.mark.parametrize("slew, load", [(0.52, 0.006), (0.21, 0.0005)])
def test_bound_off_the_grid_fails(slew, load):
    with pytest.raises(bench.BenchError, match="outside the table"):
        bench.bound(small_library(), CELL, "A", "S", slew, load)


def test_bound_below_the_least_slew_is_extrapolated():
    # The tables are linear in slew, so OpenSTA's extrapolation from the first two rows is exact
    assert bench.bound(small_library(), CELL, "A", "S", 0.004, 0.006) == pytest.approx(0.35 + 0.004 + 10 * 0.006)


def test_bound_without_the_arc_or_the_cell_fails():
    found = small_library()
    pin = found.one("cell", CELL).one("pin", "CO")
    pin.groups = [group for group in pin.groups if group.attributes.get("related_pin") != "A"]
    with pytest.raises(bench.BenchError, match="no arc from A to CO"):
        bench.bound(found, CELL, "A", "CO", 0.21, 0.006)
    with pytest.raises(liberty.LibertyError, match="0 cell groups"):
        bench.bound(liberty.read(CASES / "ucan_ha_1_typ.lib"), CELL, "A", "CO", 0.21, 0.006)


# INPUTS THAT MUST FAIL

def test_missing_netlist_and_liberty_fail(tmp_path, monkeypatch, capsys):
    common = ["--cell", CELL, "--corner", CORNER, "--work", str(tmp_path)]
    status, out, err = run_main(common + ["--netlist", str(tmp_path / "none.spice")], monkeypatch, capsys)
    assert status == 1 and "none.spice" in err and not out
    status, out, err = run_main(common + ["--netlist", str(built(NETLIST)), "--liberty", str(tmp_path / "none.lib")],
                                monkeypatch, capsys)
    assert status == 1 and "none.lib" in err and not out


@pytest.mark.parametrize("log, data, message", [
    ((CASES / "history_garbled.log").read_text(), None, "unparsed line"),
    ("", "1e-12 0.0 1e-12\n", "columns"),
    ("Error: no such vector co0\n", None, "ngspice reports"),
])
def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, capsys, log, data, message):
    def run(work, deck):
        if data is not None:
            (work / bench.DATA).write_text(data)
        return log

    monkeypatch.setattr(bench.history.ngspice, "run", run)
    status, out, err = run_main(["--cell", CELL, "--corner", CORNER, "--netlist", str(built(NETLIST)),
                                 "--work", str(tmp_path)], monkeypatch, capsys)
    assert status == 1 and message in err
    assert "settle_ratio" not in out


# SIMULATION

def test_last_crossing_against_ngspice_measure(tmp_path):
    cell = library.load(CELL, CDL)
    model_lines, vdd, _ = characterise.bench_models(CORNER, LIMITS)
    thresholds = bench.chain.thresholds_of(liberty.read(CASES / "settle_fa14_typ.lib"))
    driver = built(KIT_NETLISTS / "sg13g2_inv_1.spice")
    ports = bench.cdl.subckt_ports(driver, "sg13g2_inv_1")
    # The AN-data candidate's CO pulses across VDD/2 and back, so the last of two crossings is measured
    schematic = bench.weak_bench.cdl_as_spice(ROOT / "cells" / CELL / "candidates" / "gated_out.cdl",
                                              tmp_path / "gated_out.spice")
    text, saved = bench.deck("second simulation", model_lines, [schematic, driver], cell, ports, vdd,
                             thresholds, [(A_RISE, "gate")], bench.START + 1.0)
    bench.simulate(tmp_path / "bench", text)
    rows = bench.weak_bench.read_data(tmp_path / "bench" / bench.DATA, saved)
    _, found, late = bench.read_run(rows, [1, 2, 3], cell, A_RISE, vdd, thresholds, "bench")
    assert not late and found["CO"][0] > 0

    measured = text.replace(".endc", f"meas tran pin when v(a0)={vdd / 2:g} cross=1\n"
                                     f"meas tran out when v(co0)={vdd / 2:g} cross=LAST\n.endc")
    values, problems = bench.history.simulate(tmp_path / "measure", "measure.sp", measured)
    assert not problems
    assert found["CO"][0] == pytest.approx((values["out"] - values["pin"]) * 1e9, abs=0.001)


@pytest.mark.xfail(strict=True, reason="listed miss test:settle_schematic: on its schematic the AN-data circuit's "
                                      "CO pulse ends before the Liberty's bound (0.97); its extraction misses")
def test_an_data_circuit_schematic_fails_at_the_typical_corner(tmp_path, monkeypatch, capsys):
    schematic = ROOT / "cells" / CELL / "candidates" / "gated_out.cdl"
    netlist = bench.weak_bench.cdl_as_spice(schematic, tmp_path / "gated_out.spice")
    status, out, err = run_main(["--cell", CELL, "--cdl", str(schematic), "--corner", CORNER, "--netlist",
                                 str(netlist), "--liberty", str(CASES / "settle_fa14_typ.lib"), "--kit-netlists",
                                 str(KIT_NETLISTS), "--work", str(tmp_path / "work")], monkeypatch, capsys)
    assert status == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("*"))
    assert float(figures["settle_ratio"]) > 1, out
    assert "slowest: CO on A rise (B=0 CI=0)" in out
