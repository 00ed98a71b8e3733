import pytest

from ucan import characterise, library

CORNER = characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


def fake_result(delays):
    """ucan_maj3_1 with every run on the full grid; delays maps a run's side state to f(i, j) in ns."""
    cell = library.load("ucan_maj3_1")
    result = characterise.CellResult(cell, characterise.runs(cell))
    result.leakage = {number: (1e-10, 0.0) for number in range(8)}
    for run in result.runs:
        delay = delays.get((run.pin, run.side), lambda i, j: 0.1)
        result.points[run] = {
            (i, j): {"outputs": {"X": {"cell_rise": delay(i, j) * 1e-9, "cell_fall": delay(i, j) * 1e-9,
                                       "rise_transition": 0.05e-9, "fall_transition": 0.05e-9}},
                     "energy_up": 1e-14, "energy_down": 1e-14, "charge_up": 5e-15, "charge_down": 5e-15,
                     "window": (0.05e-9, 1e-9)}
            for i, j in characterise.GRID}
    result.full = set(result.runs)
    return result


def arcs_from(data, pin):
    return [arc for arc in data.outputs["X"].timing if arc.related_pin == pin]


# Two states of pin A that cross: the first is slower at small slews, the second at large ones
FIRST = (("B", 0), ("C", 1))
SECOND = (("B", 1), ("C", 0))
CROSSING = {("A", FIRST): lambda i, j: 0.30 - 0.02 * i + 0.01 * j,
            ("A", SECOND): lambda i, j: 0.20 + 0.01 * i + 0.01 * j}


@pytest.mark.parametrize("delays", [CROSSING, {key: CROSSING[key] for key in reversed(list(CROSSING))}])
def test_group_arc_is_the_maximum_and_fastest_states_keep_their_own(delays):
    data = characterise.cell_data(fake_result(delays), CORNER, 14.5152)
    arcs = arcs_from(data, "A")

    group = [arc for arc in arcs if arc.condition is not None and len(arc.condition.states) == 2]
    own = {tuple(arc.condition.states[0].items()): arc for arc in arcs
           if arc.condition is not None and len(arc.condition.states) == 1}
    default = [arc for arc in arcs if arc.condition is None]
    assert len(group) == 1 and len(default) == 1
    assert set(own) == {FIRST, SECOND}
    assert all(arc.fastest for arc in own.values())

    for i, j in characterise.GRID:
        first, second = CROSSING[("A", FIRST)](i, j), CROSSING[("A", SECOND)](i, j)
        assert group[0].tables["cell_rise"][i][j] == pytest.approx(max(first, second))
        assert default[0].tables["cell_fall"][i][j] == pytest.approx(max(first, second))
        assert own[FIRST].tables["cell_rise"][i][j] == pytest.approx(first)
        assert own[SECOND].tables["cell_fall"][i][j] == pytest.approx(second)


def test_a_state_slower_everywhere_gets_no_own_arc():
    delays = {("A", FIRST): lambda i, j: 0.30 + 0.01 * j, ("A", SECOND): lambda i, j: 0.20 + 0.01 * j}
    data = characterise.cell_data(fake_result(delays), CORNER, 14.5152)
    own = [arc for arc in arcs_from(data, "A") if arc.condition is not None and len(arc.condition.states) == 1]
    assert [tuple(arc.condition.states[0].items()) for arc in own] == [SECOND]
    assert own[0].tables["cell_rise"][6][6] == pytest.approx(0.26)
