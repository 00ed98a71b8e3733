import bisect
import os
from pathlib import Path

import pytest

import second_deck
from ucan import characterise, liberty

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "ucan_typ_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "ucan_maj3_1.spice"
VDD = 1.2

# The review's worst off-grid point, between slew indices 4 and 5 and load indices 0 and 1
SLEW = 1.14    # ns, 20 to 80%
LOAD = 0.0035  # pF

# signoff's arcs check bound
ERROR_SHARE = 0.05
ERROR_FLOOR = 2e-12  # s


def interpolate(index_1, index_2, values, x, y):
    """Bilinear lookup of a Liberty table inside its index, as OpenSTA does it."""
    def segment(index, value):
        if not index[0] <= value <= index[-1]:
            raise ValueError(f"{value} lies outside the index {index[0]} to {index[-1]}")
        i = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
        return i, (value - index[i]) / (index[i + 1] - index[i])

    i, dx = segment(index_1, x)
    j, dy = segment(index_2, y)
    return ((1 - dx) * (1 - dy) * values[i][j] + dx * (1 - dy) * values[i + 1][j]
            + (1 - dx) * dy * values[i][j + 1] + dx * dy * values[i + 1][j + 1])


def c_to_x_fall_transition(folder, a, b):
    """X's 20 to 80% fall time (s) when C falls on a straight ramp from the operating point with C high."""
    start = 0.1e-9
    ramp = SLEW * 1e-9 / (characterise.HIGH - characterise.LOW)
    stop = start + ramp + 1e-9
    values = second_deck.simulate(folder, "ucan_maj3_1 C to X falling from a settled start", NETLIST,
                                  "xdut X A B C VDD VSS ucan_maj3_1", "\n".join([
                                      f"vc C 0 pwl(0 {VDD} {start} {VDD} {start + ramp} 0)",
                                      f"va A 0 {VDD * a}",
                                      f"vb B 0 {VDD * b}",
                                      f"cx X 0 {LOAD}p",
                                      ".control",
                                      f"tran 1p {stop + 10e-12} 0 1p",
                                      f"meas tran x_f80 when v(X)={characterise.HIGH * VDD} fall=1",
                                      f"meas tran x_f20 when v(X)={characterise.LOW * VDD} fall=1",
                                      f"meas tran x_end find v(X) at={stop}",
                                      ".endc"]), VDD)
    assert {"x_f80", "x_f20", "x_end"} <= set(values), values
    assert abs(values["x_end"]) < characterise.SETTLED * VDD, values
    return values["x_f20"] - values["x_f80"]


def test_interpolate_made_up_table():
    index_1, index_2 = [1.0, 3.0], [10.0, 20.0]
    values = [[100.0, 200.0], [300.0, 600.0]]
    assert interpolate(index_1, index_2, values, 1.0, 10.0) == 100.0
    assert interpolate(index_1, index_2, values, 3.0, 20.0) == 600.0
    assert interpolate(index_1, index_2, values, 2.0, 10.0) == pytest.approx(200.0)
    assert interpolate(index_1, index_2, values, 1.0, 15.0) == pytest.approx(150.0)
    assert interpolate(index_1, index_2, values, 2.0, 15.0) == pytest.approx(300.0)
    assert interpolate(index_1, index_2, values, 2.5, 12.0) == pytest.approx(
        0.25 * 0.8 * 100 + 0.75 * 0.8 * 300 + 0.25 * 0.2 * 200 + 0.75 * 0.2 * 600)
    with pytest.raises(ValueError):
        interpolate(index_1, index_2, values, 3.5, 15.0)


def test_interpolate_picks_the_inner_segment():
    index = [0.0, 1.0, 3.0, 7.0]
    values = [[0.0, 1.0, 9.0, 49.0] for _ in range(2)]
    assert interpolate([0.0, 1.0], index, values, 0.5, 2.0) == pytest.approx(5.0)
    assert interpolate([0.0, 1.0], index, values, 0.5, 3.0) == pytest.approx(9.0)
    assert interpolate([0.0, 1.0], index, values, 0.5, 5.0) == pytest.approx(29.0)


def test_maj3_c_to_x_fall_transition_between_grid_points(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make layout first"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    cell = liberty.read(LIBERTY).one("cell", "ucan_maj3_1")
    arcs = [arc for arc in cell.one("pin", "X").find("timing")
            if arc.attributes["related_pin"] == "C" and "when" not in arc.attributes]
    assert len(arcs) == 1
    group = arcs[0].one("fall_transition")
    table = interpolate(group.index(1), group.index(2), group.values(), SLEW, LOAD) * 1e-9

    # Slowest side state, as the default arc is the point-wise maximum over them
    simulated = []
    for a, b in ((0, 1), (1, 0)):
        folder = tmp_path / f"a{a}b{b}"
        folder.mkdir()
        simulated.append(c_to_x_fall_transition(folder, a, b))
    slowest = max(simulated)
    allowed = max(ERROR_SHARE * slowest, ERROR_FLOOR)
    assert abs(table - slowest) <= allowed, (
        f"table {table * 1e12:.1f} ps against {slowest * 1e12:.1f} ps simulated "
        f"({100 * (table / slowest - 1):+.1f}%, allowed {allowed * 1e12:.2f} ps), side states (0,1) and (1,0) "
        f"{simulated[0] * 1e12:.1f} and {simulated[1] * 1e12:.1f} ps")
