import os
import stat
import subprocess
from pathlib import Path

import pytest

from ucan import ROOT, characterise, library
from ucan.characterise import CharacteriseError

LIMITS = ROOT / "signoff" / "ucan.limits.toml"
VDD = 1.2
SUBCKT = ".subckt ucan_ha_1 CO S A B VDD VSS\n"


def load(name):
    return library.load(name, ROOT / "cells" / name / f"{name}.cdl")


@pytest.fixture
def kit(monkeypatch):
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / characterise.MODELS).is_file():
        pytest.fail(f"no ihp-sg13g2 models under PDK_ROOT ({root or 'unset'})")
    monkeypatch.chdir(ROOT)


def find_run(cell, pin, side):
    found = [run for run in characterise.runs(cell) if run.pin == pin and dict(run.side) == side]
    assert len(found) == 1
    return found[0]


# CORNERS

def test_read_corner_typical():
    corner = characterise.read_corner(LIMITS, "typ_1p20V_25C")
    assert corner == characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    assert corner.models == "mos_tt"


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "typ_1p20V_25C"\nprocess = "typical"\nvdd = 1.2\ntemp = 25\n',
     "unknown process 'typical'"),
    ('[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\ntemp = 25\n', "lacks or garbles 'vdd'"),
    ('[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = "high"\ntemp = 25\n', "lacks or garbles"),
    ('[[corner]\nname = "typ_1p20V_25C"\n', "limits.toml: "),
    ('[[corner]]\nname = "slow_1p08V_125C"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n',
     "no corner named typ_1p20V_25C"),
])
def test_read_corner_refuses(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_corner(path, "typ_1p20V_25C")


def test_read_corner_missing_name_and_file(tmp_path):
    with pytest.raises(CharacteriseError, match="no corner named typ_0p90V_25C"):
        characterise.read_corner(LIMITS, "typ_0p90V_25C")
    with pytest.raises(CharacteriseError, match="missing.toml"):
        characterise.read_corner(tmp_path / "missing.toml", "typ_1p20V_25C")


# SIDE STATES

def test_runs_full_adder():
    runs = characterise.runs(load("ucan_fa_1"))
    found = {(run.pin, run.side): run.senses for run in runs}
    assert found == {
        ("A", (("B", 0), ("CI", 0))): (("S", "positive"),),
        ("A", (("B", 0), ("CI", 1))): (("CO", "positive"), ("S", "negative")),
        ("A", (("B", 1), ("CI", 0))): (("CO", "positive"), ("S", "negative")),
        ("A", (("B", 1), ("CI", 1))): (("S", "positive"),),
        ("B", (("A", 0), ("CI", 0))): (("S", "positive"),),
        ("B", (("A", 0), ("CI", 1))): (("CO", "positive"), ("S", "negative")),
        ("B", (("A", 1), ("CI", 0))): (("CO", "positive"), ("S", "negative")),
        ("B", (("A", 1), ("CI", 1))): (("S", "positive"),),
        ("CI", (("A", 0), ("B", 0))): (("S", "positive"),),
        ("CI", (("A", 0), ("B", 1))): (("CO", "positive"), ("S", "negative")),
        ("CI", (("A", 1), ("B", 0))): (("CO", "positive"), ("S", "negative")),
        ("CI", (("A", 1), ("B", 1))): (("S", "positive"),),
    }
    assert len(runs) == 12

    for pin in ("A", "B", "CI"):
        assert sum(run.pin == pin and run.sense("S") is not None for run in runs) == 4
        assert sum(run.pin == pin and run.sense("CO") is not None for run in runs) == 2


def test_runs_half_adder():
    runs = characterise.runs(load("ucan_ha_1"))
    assert [(run.label, run.senses) for run in runs] == [
        ("A_0", (("S", "positive"),)),
        ("A_1", (("CO", "positive"), ("S", "negative"))),
        ("B_0", (("S", "positive"),)),
        ("B_1", (("CO", "positive"), ("S", "negative"))),
    ]


def test_runs_majority():
    runs = characterise.runs(load("ucan_maj3_1"))
    assert [(run.label, run.senses) for run in runs] == [
        ("A_01", (("X", "positive"),)),
        ("A_10", (("X", "positive"),)),
        ("B_01", (("X", "positive"),)),
        ("B_10", (("X", "positive"),)),
        ("C_01", (("X", "positive"),)),
        ("C_10", (("X", "positive"),)),
    ]


# ENVELOPE AND EXTREMES

def test_envelope_of_crossing_tables():
    first = [[1.0, 5.0], [3.0, 4.0]]
    second = [[2.0, 1.0], [3.0, 6.0]]
    assert characterise.envelope([first, second]) == [[2.0, 5.0], [3.0, 6.0]]
    assert characterise.envelope([second, first]) == [[2.0, 5.0], [3.0, 6.0]]


@pytest.mark.parametrize("tables", [
    [],
    [[[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]],
    [[[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0]]],
    [[[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0], [3.0]]],
])
def test_envelope_refuses(tables):
    with pytest.raises(CharacteriseError):
        characterise.envelope(tables)


def test_extremes_in_either_order():
    screens = {"B0": [1.0, 2.0, 3.0], "B1": [1.5, 2.5, 3.5], "B2": [1.2, 2.2, 3.2]}
    reversed_screens = dict(reversed(list(screens.items())))
    assert list(reversed_screens) == ["B2", "B1", "B0"]

    assert characterise.extremes(screens) == ({"B1"}, {"B0"})
    assert characterise.extremes(reversed_screens) == ({"B1"}, {"B0"})


def test_extremes_crossing_states_in_both_sets():
    screens = {"X": [1.0, 3.0], "Y": [2.0, 2.0], "Z": [1.5, 2.5]}
    slowest, fastest = characterise.extremes(screens)
    assert slowest == {"X", "Y"}
    assert fastest == {"X", "Y"}


@pytest.mark.parametrize("gap, both", [(1.009, False), (1.011, True)])
@pytest.mark.parametrize("order", [("X", "Y"), ("Y", "X")])
def test_extremes_tie_just_either_side(gap, both, order):
    # Y is slowest at the second point, by just less or just more than the tie
    values = {"X": [2.0, 1.0], "Y": [1.0, 1.0 * gap]}
    screens = {state: values[state] for state in order}
    slowest, _ = characterise.extremes(screens)
    assert slowest == ({"X", "Y"} if both else {"X"})


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A")])
def test_extremes_take_the_state_that_reaches_most(order):
    # B alone is within the tie of the slowest at every point, so A and C are left out
    values = {"A": [3.0, 1.0, 1.0], "B": [2.99, 2.0, 1.99], "C": [1.0, 1.0, 2.0]}
    slowest, fastest = characterise.extremes({state: values[state] for state in order})
    assert slowest == {"B"}
    assert fastest == {"A", "C"}


@pytest.mark.parametrize("screens", [
    {},
    {"X": [1.0, 2.0], "Y": [1.0]},
    {"X": [], "Y": []},
])
def test_extremes_refuses(screens):
    with pytest.raises(CharacteriseError):
        characterise.extremes(screens)


# FIGURES OF ONE POINT

def half_adder_values():
    """With B = 1, A rises at 0.1 ns in one transient and falls at 0.1 ns in another, each 1 ns long:
    CO follows A and S is its inverse."""
    n = 1e-9
    return {
        "window": (0.05 * n, 1.05 * n),
        "in_up": 0.10 * n, "in_down": 0.10 * n,
        "co_r20": 0.12 * n, "co_r50": 0.15 * n, "co_r80": 0.19 * n,
        "co_f80": 0.13 * n, "co_f50": 0.16 * n, "co_f20": 0.21 * n,
        "co_after_up": VDD, "co_after_down": 0.0,
        "s_f80": 0.14 * n, "s_f50": 0.18 * n, "s_f20": 0.24 * n,
        "s_r20": 0.12 * n, "s_r50": 0.17 * n, "s_r80": 0.25 * n,
        "s_after_up": 0.0, "s_after_down": VDD,
        "e_up": -2.0e-13, "e_down": -0.5e-13,
        "q_up": -3.0e-15, "q_down": 2.5e-15,
    }


@pytest.fixture
def half_adder_run():
    run = find_run(load("ucan_ha_1"), "A", {"B": 1})
    assert run.senses == (("CO", "positive"), ("S", "negative"))
    return run


def test_figures_by_hand(half_adder_run):
    result = characterise.figures(half_adder_run, half_adder_values(), VDD)
    co, s = result["outputs"]["CO"], result["outputs"]["S"]

    # CO follows A: rise from in_up, fall from in_down
    assert co["cell_rise"] == pytest.approx(0.05e-9)
    assert co["cell_fall"] == pytest.approx(0.06e-9)
    assert co["rise_transition"] == pytest.approx(0.07e-9)
    assert co["fall_transition"] == pytest.approx(0.08e-9)

    # S is inverted: its rise comes from in_down, its fall from in_up
    assert s["cell_rise"] == pytest.approx(0.07e-9)
    assert s["cell_fall"] == pytest.approx(0.08e-9)
    assert s["rise_transition"] == pytest.approx(0.13e-9)
    assert s["fall_transition"] == pytest.approx(0.10e-9)

    # supply energy and input charge
    assert result["energy_up"] == pytest.approx(2.4e-13)
    assert result["energy_down"] == pytest.approx(0.6e-13)
    assert result["charge_up"] == pytest.approx(3.0e-15)
    assert result["charge_down"] == pytest.approx(2.5e-15)
    assert result["window"] == pytest.approx((0.05e-9, 1.05e-9))


@pytest.mark.parametrize("name, moved", [
    ("co_r50", 1.06e-9),   # CO rise after the window
    ("co_f20", 2.10e-9),   # CO fall after the window
    ("co_r20", 0.04e-9),   # before the window
    ("s_f80", 1.06e-9),    # S fall after the window
    ("s_r80", 0.049e-9),   # S rise before the window
])
def test_figures_crossing_outside_window_fails(half_adder_run, name, moved):
    values = half_adder_values()
    values[name] = moved
    with pytest.raises(CharacteriseError, match="crosses outside its edge window"):
        characterise.figures(half_adder_run, values, VDD)


@pytest.mark.parametrize("name, rail, toward", [
    ("co_after_up", VDD, -1), ("co_after_down", 0.0, 1),
    ("s_after_up", 0.0, 1), ("s_after_down", VDD, -1),
])
@pytest.mark.parametrize("share, settled", [(0.019, True), (0.021, False)])
def test_figures_settle_limit(half_adder_run, name, rail, toward, share, settled):
    values = half_adder_values()
    values[name] = rail + toward * share * VDD
    if settled:
        characterise.figures(half_adder_run, values, VDD)
    else:
        with pytest.raises(CharacteriseError, match="has not settled by the end of the (up|down) edge"):
            characterise.figures(half_adder_run, values, VDD)


@pytest.mark.parametrize("name", sorted(half_adder_values()))
def test_figures_missing_measurement_fails(half_adder_run, name):
    values = half_adder_values()
    del values[name]
    with pytest.raises(CharacteriseError, match=f"no (measurement {name}|window line)"):
        characterise.figures(half_adder_run, values, VDD)


# NGSPICE OUTPUT

LOG = """\
POINT 0 0
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 395
in_up               =  6.550000e-11
 meas tran s_r20 when v(S)=0.24 rise=1 failed!
co_after_up         =  1.200000e+00
e_up                =  -1.05723e-14 from=  5.00000e-11 to=  7.95000e-10
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
in_down             =  6.550000e-11
WINDOW 0.05 0.795
END 0 0
POINT 0 3
in_up               =  6.550000e-11
WINDOW 0.05 0.9 1.75
POINT 0 6
in_up               =  7.000000e-11
END 0 3
POINT 3 0
CO_R20              =  1.5e-10
END 3 0
"""


def test_read_points():
    points = characterise.read_points(LOG)
    assert set(points) == {(0, 0), (3, 0)}

    first = points[(0, 0)]
    assert set(first) == {"in_up", "in_down", "co_after_up", "e_up", "window"}
    assert first["in_up"] == pytest.approx(6.55e-11)
    assert first["e_up"] == pytest.approx(-1.05723e-14)
    assert first["window"] == pytest.approx((0.05e-9, 0.795e-9))
    assert "s_r20" not in first

    assert points[(3, 0)] == {"co_r20": pytest.approx(1.5e-10)}


def test_read_leakage():
    text = ("STATE 0\nsupply = 1.689720e-10\ninputs = 0.000000e+00\n"
            "STATE 1\nsupply = 1.5e-10\ninputs = -2.0e-13\n")
    assert characterise.read_leakage(text, 2) == {0: (pytest.approx(1.68972e-10), 0.0),
                                                  1: (pytest.approx(1.5e-10), pytest.approx(-2.0e-13))}


def test_read_leakage_missing_state():
    text = ("STATE 0\nsupply = 1.6e-10\ninputs = 0\n"
            "STATE 1\nError: no such vector supply\ninputs = 1e-13\n"
            "STATE 2\nsupply = 1.6e-10\ninputs = 1e-13\n")
    with pytest.raises(CharacteriseError, match=r"no static power for input states \[1, 3\]"):
        characterise.read_leakage(text, 4)


def test_leakage_deck_signs():
    cell = load("ucan_ha_1")
    corner = characterise.Corner("typ_1p20V_25C", "tt", VDD, 25.0)
    deck = characterise.leakage_deck(cell, corner, "ucan_ha_1.spice", "kit")
    states = deck.split("echo STATE ")
    assert len(states) == 5

    # the power that each source delivers is minus VDD times the current into its plus terminal
    assert "let supply = -1.2 * i(vvdd)" in states[0]
    assert "let inputs = 0" in states[0]
    assert "alter vA 0\nalter vB 1.2\n" in states[1]
    assert "let inputs = -1.2 * (i(vB))" in states[1]
    assert "let inputs = -1.2 * (i(vA) + i(vB))" in states[3]


def test_leakage_with_ngspice(kit, tmp_path):
    netlist = tmp_path / "ucan_ha_1.spice"
    netlist.write_text(SUBCKT + "R0 VDD VSS 1meg\nR1 A VSS 2meg\nR2 B VSS 4meg\n.ends ucan_ha_1\n")
    corner = characterise.read_corner(LIMITS, "typ_1p20V_25C")
    pdk_root = os.environ["PDK_ROOT"]
    (tmp_path / ".spiceinit").write_text(characterise.spiceinit(pdk_root))
    (tmp_path / "leakage.sp").write_text(characterise.leakage_deck(load("ucan_ha_1"), corner, netlist, pdk_root))

    log = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert log.returncode == 0, log.stdout + log.stderr

    # 1.2 V on 1, 2 and 4 Mohm: 1.44, 0.72 and 0.36 uW
    assert characterise.read_leakage(log.stdout, 4) == {
        0: (pytest.approx(1.44e-6), pytest.approx(0.0)),
        1: (pytest.approx(1.44e-6), pytest.approx(0.36e-6)),
        2: (pytest.approx(1.44e-6), pytest.approx(0.72e-6)),
        3: (pytest.approx(1.44e-6), pytest.approx(1.08e-6)),
    }


# INTERNAL ENERGY

def test_energies_shared_by_two_outputs():
    cell = load("ucan_fa_1")
    corner = characterise.Corner("typ_1p20V_25C", "tt", VDD, 25.0)
    run = find_run(cell, "A", {"B": 0, "CI": 1})
    assert run.senses == (("CO", "positive"), ("S", "negative"))

    # load 0.0234 pF, a window of 1 ns for each edge
    point = {"window": (0.05e-9, 1.05e-9), "energy_up": 0.2e-12, "energy_down": 0.15e-12}
    result = characterise.CellResult(cell, [run], points={run: {(0, 1): point}})

    # state numbers run A, B, CI from the most significant bit: A=1 B=0 CI=1 is 5, A=0 B=0 CI=1 is 1
    supply_power = {number: 1e-3 for number in range(8)}
    supply_power[5] = 30e-6
    supply_power[1] = 10e-6

    tables = characterise.energies(result, run, corner, supply_power)

    # up edge, CO rises and S falls: (0.2 - 30e-6 W * 1 ns - 0.0234 pF * 1.2^2) / 2 = (0.2 - 0.03 - 0.033696) / 2
    assert tables["CO"]["rise"][0][1] == pytest.approx(0.068152)
    assert tables["S"]["fall"][0][1] == pytest.approx(0.068152)

    # down edge, S rises and CO falls: (0.15 - 10e-6 W * 1 ns - 0.033696) / 2
    assert tables["S"]["rise"][0][1] == pytest.approx(0.053152)
    assert tables["CO"]["fall"][0][1] == pytest.approx(0.053152)

    assert len(tables["S"]["rise"]) == len(characterise.SLEWS)
    assert tables["S"]["rise"][0][0] == 0.0


def test_energies_single_output():
    cell = load("ucan_ha_1")
    corner = characterise.Corner("typ_1p20V_25C", "tt", VDD, 25.0)
    run = find_run(cell, "A", {"B": 0})
    assert run.senses == (("S", "positive"),)

    # load 0.3 pF, a window of 1 ns for the rise and 2 ns for the fall
    point = {"window": (0.05e-9, 1.05e-9), "energy_up": 0.6e-12, "energy_down": 0.05e-12}
    result = characterise.CellResult(cell, [run], points={run: {(2, 6): point}})

    # A=1 B=0 is state 2, A=0 B=0 is state 0
    supply_power = {0: 5e-6, 1: 1e-3, 2: 20e-6, 3: 1e-3}

    tables = characterise.energies(result, run, corner, supply_power)

    # rise: 0.6 - 20e-6 W * 1 ns - 0.3 pF * 1.2^2 = 0.6 - 0.02 - 0.432
    assert tables["S"]["rise"][2][6] == pytest.approx(0.148)

    # fall, no load to charge: 0.05 - 5e-6 W * 1 ns
    assert tables["S"]["fall"][2][6] == pytest.approx(0.045)


# LEF AREA

def test_lef_area_full_adder():
    assert characterise.lef_area(ROOT / "cells" / "ucan_fa_1" / "ucan_fa_1.lef") == pytest.approx(30.8448)
    assert 8.16 * 3.78 == pytest.approx(30.8448)


def test_lef_area_without_size(tmp_path):
    text = (ROOT / "cells" / "ucan_fa_1" / "ucan_fa_1.lef").read_text()
    path = tmp_path / "ucan_fa_1.lef"
    path.write_text("\n".join(line for line in text.splitlines() if "SIZE" not in line))
    with pytest.raises(CharacteriseError, match="no SIZE statement"):
        characterise.lef_area(path)
    with pytest.raises(CharacteriseError, match="missing.lef"):
        characterise.lef_area(tmp_path / "missing.lef")


# MAIN, FAILING RUNS

# The deck's echo lines and static powers, as ngspice would print them, but no measurement
ECHO_ONLY = """\
#!/bin/sh
while IFS= read -r line; do
  case "$line" in
    "echo "*) printf '%s\\n' "${line#echo }" ;;
    "print supply") echo "supply = 1.0e-10" ;;
    "print inputs") echo "inputs = 0.0e+00" ;;
  esac
done < "$2"
exit 0
"""


def fake_ngspice(monkeypatch, folder, script):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def run_main(tmp_path, netlist=None):
    out = tmp_path / "lib" / "ucan_typ_1p20V_25C.lib"
    out.parent.mkdir()
    out.write_text("library (stale) {\n}\n")
    if netlist is not None:
        (tmp_path / "ucan_ha_1.spice").write_text(netlist)

    status = characterise.main(["ucan_ha_1", "--corner", "typ_1p20V_25C", "--jobs", "1",
                                "--lef", "cells/{cell}/{cell}.lef",
                                "--netlists", str(tmp_path / "{cell}.spice"),
                                "--work", str(tmp_path / "work"), "--out", str(out)])
    assert list(out.parent.iterdir()) == []
    return status


def test_main_missing_netlist(kit, tmp_path, capsys):
    assert run_main(tmp_path) == 1
    assert "ucan_ha_1.spice: no extracted netlist" in capsys.readouterr().err


def test_main_netlist_without_subckt(kit, tmp_path, capsys):
    netlist = "* ucan_ha_1, extracted by Magic\nX0 cn B n1 VSS sg13_lv_nmos w=0.55u l=0.13u\n.ends\n"
    assert run_main(tmp_path, netlist) == 1
    assert "no subcircuit ucan_ha_1 with the ports CO S A B VDD VSS" in capsys.readouterr().err


def test_main_netlist_with_garbled_devices(kit, tmp_path, capsys):
    netlist = SUBCKT + "X0 cn B n1 VSS no_such_model w=1u\nQ9 % garbage ((\n.ends ucan_ha_1\n"
    assert run_main(tmp_path, netlist) == 1
    assert "ngspice exited with 1 on " in capsys.readouterr().err


def test_main_netlist_that_never_switches(kit, tmp_path, capsys):
    netlist = SUBCKT + "R0 VDD VSS 1meg\nR1 A B 1meg\n.ends ucan_ha_1\n"
    assert run_main(tmp_path, netlist) == 1
    error = capsys.readouterr().err
    assert "ucan_ha_1 A_0 at slew 0.0186 ns, load 0.001 pF, typ_1p20V_25C: no measurement" in error
    assert f"after {characterise.ATTEMPTS} attempts" in error


def test_main_ngspice_fails(kit, tmp_path, capsys, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path / "bin", "#!/bin/sh\necho 'fatal error' >&2\nexit 3\n")
    assert run_main(tmp_path, SUBCKT + ".ends ucan_ha_1\n") == 1
    assert "ngspice exited with 3 on " in capsys.readouterr().err


def test_main_ngspice_prints_nothing(kit, tmp_path, capsys, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path / "bin", "#!/bin/sh\nexit 0\n")
    assert run_main(tmp_path, SUBCKT + ".ends ucan_ha_1\n") == 1
    assert "ucan_ha_1 at typ_1p20V_25C: no static power for input states [0, 1, 2, 3]" in capsys.readouterr().err


def test_main_ngspice_prints_no_measurement(kit, tmp_path, capsys, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path / "bin", ECHO_ONLY)
    assert run_main(tmp_path, SUBCKT + ".ends ucan_ha_1\n") == 1
    error = capsys.readouterr().err
    assert "ucan_ha_1 A_0 at slew 0.0186 ns, load 0.001 pF, typ_1p20V_25C: no measurement s_r20" in error
    assert f"after {characterise.ATTEMPTS} attempts" in error


# RERUN AT A SHORTER STEP

def edge_point(**transitions):
    """A point's figures whose 20 to 80% times (ns) are given by output and edge, as S_fall=0.3."""
    outputs = {}
    for name, value in transitions.items():
        output, edge = name.split("_")
        outputs.setdefault(output, {})[f"{edge}_transition"] = value * 1e-9
    return {"outputs": outputs}


@pytest.mark.parametrize("used, rerun", [(0.0500, None), (0.0501, 0.5 / 12)])
def test_rerun_just_either_side_of_a_tenth(used, rerun):
    step = characterise.rerun_step(used, edge_point(S_rise=0.5, S_fall=0.5))
    assert step == (None if rerun is None else pytest.approx(rerun))


@pytest.mark.parametrize("used, rerun", [(0.0020, None), (0.0021, 0.002)])
def test_rerun_no_shorter_than_the_smallest_step(used, rerun):
    assert characterise.rerun_step(used, edge_point(S_rise=0.015, S_fall=0.020)) == rerun


@pytest.mark.parametrize("order", [1, -1])
def test_rerun_follows_the_shortest_edge_in_either_order(order):
    names = [("CO_rise", 0.36), ("S_fall", 0.12)][::order]
    point = edge_point(**dict(names), CO_fall=0.4, S_rise=0.3)
    assert characterise.shortest_edge(point) == pytest.approx(0.12)
    assert characterise.rerun_step(0.0458, point) == pytest.approx(0.01)


class EdgePool:
    """Answers each deck with the half adder's crossings, every 20 to 80% time given by the step of
    the point's transients (ns), and keeps each deck's steps."""

    pdk_root = "/nokit"

    def __init__(self, edge):
        self.edge = edge
        self.steps = []

    def map(self, tasks):
        outputs = []
        for name, deck, _, _ in tasks:
            lines, steps = [], {}
            for line in deck.splitlines():
                words = line.split()
                if words[:2] == ["echo", "POINT"]:
                    point = (int(words[2]), int(words[3]))
                elif words[:1] == ["tran"]:
                    steps[point] = float(words[1].rstrip("n"))
            self.steps.append(steps)
            for point, step in steps.items():
                values = half_adder_values()
                transition = self.edge(step) * 1e-9
                for output, rise, fall in (("co", 0.12e-9, 0.13e-9), ("s", 0.12e-9, 0.14e-9)):
                    values[f"{output}_r20"], values[f"{output}_r80"] = rise, rise + transition
                    values[f"{output}_f80"], values[f"{output}_f20"] = fall, fall + transition
                window = values.pop("window")
                lines.append(f"POINT {point[0]} {point[1]}")
                lines += [f"{key} = {value:.9e}" for key, value in values.items()]
                lines += [f"WINDOW {window[0] * 1e9:g} {window[1] * 1e9:g}", f"END {point[0]} {point[1]}"]
            outputs.append(("\n".join(lines) + "\n", Path(name)))
        return outputs


def simulate_edges(run, edge, points=((0, 3),)):
    pool = EdgePool(edge)
    results = {"ucan_ha_1": characterise.CellResult(load("ucan_ha_1"), [run])}
    corner = characterise.read_corner(LIMITS, "typ_1p20V_25C")
    characterise.simulate(pool, results, corner, {"ucan_ha_1": "ucan_ha_1.spice"}, "grid",
                          [("ucan_ha_1", run, list(points), 0, {})])
    return pool, results["ucan_ha_1"].points[run]


def test_rerun_replaces_a_point_measured_at_too_long_a_step(half_adder_run):
    # The first step at 64.8 fF is the 50 ps bound; the 120 ps edge reruns at 10 ps and takes that step
    pool, points = simulate_edges(half_adder_run, lambda step: 0.12)
    assert pool.steps == [{(0, 3): pytest.approx(0.05)}, {(0, 3): pytest.approx(0.01)}]
    assert points[(0, 3)]["outputs"]["S"]["fall_transition"] == pytest.approx(0.12e-9)


def test_rerun_until_the_edge_holds_its_step(half_adder_run):
    # An edge that shrinks with the step: 150 ps at 50 ps, then 112.5 ps at 12.5 ps, which 12.5 ps exceeds
    pool, points = simulate_edges(half_adder_run, lambda step: 0.1 + step)
    assert [steps[(0, 3)] for steps in pool.steps] == pytest.approx([0.05, 0.0125, 0.009375])
    assert points[(0, 3)]["outputs"]["CO"]["rise_transition"] == pytest.approx(0.109375e-9)


def test_point_that_follows_its_edge_runs_once(half_adder_run):
    pool, points = simulate_edges(half_adder_run, lambda step: 0.6, points=((0, 3), (0, 0)))
    assert len(pool.steps) == 1
    assert set(points) == {(0, 3), (0, 0)}


def screened(edge):
    """Screened figures whose every 20 to 80% time is edge(slew, load) in ns."""
    return {(i, j): edge_point(S_rise=edge(characterise.SLEWS[i], characterise.LOADS[j]), S_fall=1.0)
            for i, j in characterise.SCREEN_GRID}


def test_predicted_steps_interpolate_in_slew_and_load():
    # 10 ps plus 1 ns/pF plus a hundredth of the slew is linear in both, so the prediction is exact
    edge = lambda slew, load: 0.01 + 1.0 * load + 0.01 * slew  # noqa: E731
    wanted = [(1, 1), (4, 5), (6, 2)]
    steps = characterise.predicted_steps(screened(edge), wanted, VDD)
    for i, j in wanted:
        assert steps[(i, j)] == pytest.approx(edge(characterise.SLEWS[i], characterise.LOADS[j]) / 12)


@pytest.mark.parametrize("edge, kept", [(0.4999, True), (0.5001, False)])
def test_predicted_step_only_where_the_rule_breaks_a_tenth(edge, kept):
    # The first rule's step at 64.8 fF is the 50 ps bound, a tenth of 0.5 ns
    steps = characterise.predicted_steps(screened(lambda slew, load: edge), [(1, 3)], VDD)
    assert ((1, 3) in steps) is kept


def test_predicted_steps_without_a_screened_point_fail():
    points = screened(lambda slew, load: 0.1)
    del points[(3, 6)]
    with pytest.raises(CharacteriseError, match=r"no screened figures at \[\(3, 6\)\]"):
        characterise.predicted_steps(points, [(1, 1)], VDD)


def test_predicted_step_is_the_first_step_of_the_rest(half_adder_run):
    pool, points = simulate_edges(half_adder_run, lambda step: 0.12, points=characterise.SCREEN_GRID)
    cell = load("ucan_ha_1")
    result = characterise.CellResult(cell, [half_adder_run], points={half_adder_run: points})
    name, run, rest, attempt, steps = characterise.rest_of_grid(result, half_adder_run, VDD)
    assert (name, run, attempt) == ("ucan_ha_1", half_adder_run, 0)
    assert len(rest) == 40 and not set(rest) & set(characterise.SCREEN_GRID)
    assert steps[(1, 1)] == pytest.approx(0.01)


def test_edge_that_never_holds_its_step_fails(half_adder_run):
    with pytest.raises(CharacteriseError, match=f"still longer than a tenth of the .* edge after "
                                                f"{characterise.REFINEMENTS} reruns"):
        simulate_edges(half_adder_run, lambda step: 5 * step)


# WEAK NODES

@pytest.mark.parametrize("name, rail", [("weak_x_after_up", 0.0), ("weak_x_after_down", VDD)])
@pytest.mark.parametrize("share, settled", [(0.019, True), (0.021, False)])
def test_figures_weak_node_settle_limit(half_adder_run, name, rail, share, settled):
    values = half_adder_values()
    values["weak_x_after_up"], values["weak_x_after_down"] = 0.0, VDD
    values[name] = abs(rail - share * VDD)
    if settled:
        characterise.figures(half_adder_run, values, VDD, ("x",))
    else:
        with pytest.raises(CharacteriseError, match="weak node x has not settled by the end of the"):
            characterise.figures(half_adder_run, values, VDD, ("x",))


@pytest.mark.parametrize("name", ["weak_x_after_up", "weak_x_after_down"])
def test_figures_missing_weak_measurement_fails(half_adder_run, name):
    values = half_adder_values()
    values["weak_x_after_up"], values["weak_x_after_down"] = 0.0, VDD
    del values[name]
    with pytest.raises(CharacteriseError, match=f"no measurement {name}"):
        characterise.figures(half_adder_run, values, VDD, ("x",))


def test_deck_samples_each_weak_node(half_adder_run):
    corner = characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    deck = characterise.transient_deck(load("ucan_ha_1"), corner, "ha.spice", half_adder_run, [(0, 0)],
                                       "/pdk", weak_nodes=("x",))
    assert "meas tran weak_x_after_up find v(xdut.x) at=" in deck
    assert "meas tran weak_x_after_down find v(xdut.x) at=" in deck
    plain = characterise.transient_deck(load("ucan_ha_1"), corner, "ha.spice", half_adder_run, [(0, 0)], "/pdk")
    assert "weak_" not in plain


# ALIKE SIDE STATES

INVERTER_PAIR = """\
.SUBCKT pair Y Z A B VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 Z B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Z B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
"""


def test_classes_join_side_states_outside_the_cone():
    from ucan import cdl, logic
    subckt = cdl.parse(INVERTER_PAIR, "pair")
    cell = library.Cell("pair", "two inverters", ["Y", "Z", "A", "B", "VDD", "VSS"], ["A", "B"], ["Y", "Z"],
                        {"Y": logic.parse("!A"), "Z": logic.parse("!B")}, {"Y": "!A", "Z": "!B"})
    alike = characterise.classes(subckt, characterise.runs(cell))
    # A's two side states (B = 0, 1) reach no node of A's inverter, so they are one class; B's likewise
    assert sorted(len(members) for members in alike.values()) == [2, 2]
    assert {run.pin for run in alike} == {"A", "B"}


def test_classes_keep_side_states_on_the_path_apart():
    cell = load("ucan_fa_1")
    from ucan import cdl
    alike = characterise.classes(cdl.read(ROOT / "cells" / "ucan_fa_1" / "ucan_fa_1.cdl", "ucan_fa_1"),
                                 characterise.runs(cell))
    assert len(alike) == 12
    assert all(len(members) == 1 for members in alike.values())


# FIXTURE AREA

@pytest.mark.parametrize("text, message", [
    ("74.3904\n", None),
    ("", "not one number"),
    ("74.39 um2\n", "not one number"),
    ("0\n", "is not positive"),
])
def test_read_area(tmp_path, text, message):
    path = tmp_path / "fixture.area"
    path.write_text(text)
    if message is None:
        assert characterise.read_area(path) == pytest.approx(74.3904)
    else:
        with pytest.raises(CharacteriseError, match=message):
            characterise.read_area(path)


def test_read_area_missing(tmp_path):
    with pytest.raises(CharacteriseError, match="fixture.area"):
        characterise.read_area(tmp_path / "fixture.area")
