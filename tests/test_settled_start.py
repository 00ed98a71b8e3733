import os
from pathlib import Path

import pytest

import second_deck
from ucan import characterise, library, logic, ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "tests" / "cases" / "stack_case.spice"
INSTANCE = "xdut Y A B VDD VSS stack_case"
VDD = 1.2
CORNER = characterise.Corner("typ_1p20V_25C", "tt", VDD, 25.0)
RAMP = characterise.SLEWS[0] / (characterise.HIGH - characterise.LOW)   # ns


def stack_cell():
    return library.Cell("stack_case", "NOR2 with a floating PMOS stack node", ["Y", "A", "B", "VDD", "VSS"],
                        ["A", "B"], ["Y"], {"Y": logic.parse("!(A|B)")}, {"Y": "!(A|B)"})


def y_rise(folder, source):
    """Delay (s) from B's fall to Y's rise in a deck of the test's own, with A low and 1 fF on Y."""
    values = second_deck.simulate(folder, "stack_case, B falls", NETLIST, INSTANCE, "\n".join([
        source,
        "va A 0 0",
        "cy Y 0 1f",
        ".control",
        "tran 0.5p 2.5n 0 0.5p",
        f"meas tran b_fall when v(B)={VDD / 2} fall=1",
        f"meas tran y_rise when v(Y)={VDD / 2} rise=1",
        ".endc"]), VDD)
    assert {"b_fall", "y_rise"} <= set(values), values
    return values["y_rise"] - values["b_fall"]


@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / characterise.MODELS).is_file():
        pytest.fail(f"no ihp-sg13g2 models under PDK_ROOT ({root or 'unset'})")
    return root


def test_characteriser_edge_starts_settled(tmp_path, pdk_root):
    run = characterise.Run("B", (("A", 0),), (("Y", "negative"),))
    assert run in characterise.runs(stack_cell())

    # the characteriser's own deck and reading, at the least slew and load
    work = tmp_path / "characteriser"
    work.mkdir()
    (work / ".spiceinit").write_text(characterise.spiceinit(pdk_root))
    (work / "deck.sp").write_text(characterise.transient_deck(stack_cell(), CORNER, NETLIST, run, [(0, 0)],
                                                              pdk_root))
    log = ngspice.run(work, "deck.sp")
    figures = characterise.figures(run, characterise.read_points(log)[(0, 0)], VDD)
    table = figures["outputs"]["Y"]["cell_rise"]

    # B falls from the operating point with B high
    settled_folder, unsettled_folder = tmp_path / "settled", tmp_path / "unsettled"
    settled_folder.mkdir()
    unsettled_folder.mkdir()
    settled = y_rise(settled_folder, f"vb B 0 pwl(0 {VDD} 1n {VDD} {1 + RAMP}n 0)")

    # a deliberately unsettled start: B rises first in the same transient, which leaves charge on p1
    unsettled = y_rise(unsettled_folder, f"vb B 0 pwl(0 0 0.05n 0 {0.05 + RAMP}n {VDD} 1n {VDD} {1 + RAMP}n 0)")

    assert abs(unsettled - settled) > 0.05 * settled, (settled, unsettled)
    assert table == pytest.approx(settled, rel=0.02), (table, settled, unsettled)
