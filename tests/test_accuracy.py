import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import accuracy  # noqa: E402


def point(delay, slew=50e-12):
    return {"outputs": {"S": {"cell_rise": delay, "cell_fall": delay, "rise_transition": slew,
                              "fall_transition": slew}}}


@pytest.mark.parametrize("ours, reference, inside", [
    (104.9e-12, 100.0e-12, True),    # just inside 5%
    (105.2e-12, 100.0e-12, False),   # just past 5% and past 2 ps
    (31.9e-12, 30.0e-12, True),      # 6.3% but within 2 ps
    (32.1e-12, 30.0e-12, False),     # just past 2 ps and past 5%
    (94.8e-12, 100.0e-12, False),    # the other sense
])
def test_bound_just_either_side(ours, reference, inside):
    worst = accuracy.compare({(0, 0): point(ours)}, {(0, 0): point(reference)}, tables=("cell_rise",))
    share, seconds, where, _, _ = worst[("S", "cell_rise")]
    assert where == (0, 0)
    assert accuracy.within(share, seconds) is inside


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_in_both_orders(order):
    errors = {(0, 0): 1.01, (0, 1): 1.03}
    points = [list(errors)[index] for index in order]
    rule = {where: point(100e-12 * errors[where]) for where in points}
    fine = {where: point(100e-12) for where in points}
    worst = accuracy.compare(rule, fine, tables=("cell_fall",))
    assert worst[("S", "cell_fall")][2] == (0, 1)
    assert worst[("S", "cell_fall")][0] == pytest.approx(0.03)


def test_point_on_one_side_only_fails():
    with pytest.raises(accuracy.AccuracyError, match="one side only"):
        accuracy.compare({(0, 0): point(1e-10), (0, 1): point(1e-10)}, {(0, 0): point(1e-10)})


def test_missing_table_fails():
    broken = point(1e-10)
    del broken["outputs"]["S"]["fall_transition"]
    with pytest.raises(accuracy.AccuracyError, match="no fall_transition of S"):
        accuracy.compare({(0, 0): broken}, {(0, 0): point(1e-10)})


def test_nothing_to_compare_fails():
    with pytest.raises(accuracy.AccuracyError, match="no points"):
        accuracy.compare({}, {})
