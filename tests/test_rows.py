from pathlib import Path

import klayout.db as db
import pytest

from ucan import cdl
from ucan.layout import Break, Cell, Gate, LayoutError, Slot, nm

CASES = Path(__file__).resolve().parent / "cases"


def pair_cell(tmp_path, sites=6, align=None, n1="740n", p1="1.12u", n2="740n", p2="1.12u"):
    text = (CASES / "inv_pair.cdl").read_text()
    for key, value in (("W_N1", n1), ("W_P1", p1), ("W_N2", n2), ("W_P2", p2)):
        text = text.replace(key, value)
    path = tmp_path / "inv_pair.cdl"
    path.write_text(text)
    return Cell("inv_pair", cdl.read(path, "inv_pair"), sites, align=align)


def two_strips(extra=0.0):
    return [Slot("Y", "Y"), Gate("MN0", "MP0"), Slot("VSS", "VDD"), Break(extra=extra),
            Slot("VSS", "VDD"), Gate("MN1", "MP1"), Slot("Z", "Z")]


def shared_supply(extra=0.0, contacted=True):
    return [Slot("Y", "Y"), Gate("MN0", "MP0"),
            Slot("VSS", "VDD", contact_n=contacted, contact_p=contacted, extra=extra),
            Gate("MN1", "MP1"), Slot("Z", "Z")]


def activ_boxes(cell, kind):
    """Activ pieces of one device row, as (x0, x1, y0, y1) in um, left to right."""
    nwell_bottom = nm(cell.t["nwell"]["y"][0])
    ties = (nm(cell.t["ties"]["vss_activ_y"][1]), nm(cell.t["ties"]["vdd_activ_y"][0]))
    boxes = []
    for polygon in cell.region("Activ").each():
        box = polygon.bbox()
        if box.bottom >= ties[1] or box.top <= ties[0]:
            continue
        if (box.bottom > nwell_bottom) == (kind == "p"):
            boxes.append(tuple(round(v * 0.001, 3) for v in (box.left, box.right, box.bottom, box.top)))
    return sorted(boxes)


def um(value):
    return round(value * 0.001, 3)


# BREAKS BETWEEN STRIPS

def test_break_leaves_act_b_between_two_strips(tmp_path):
    cell = pair_cell(tmp_path)
    columns = cell.place(two_strips(), nm(0.24))
    cell.draw_rows()
    # Each strip is an end slot (0.34), a gate (0.13) and an end slot; the gap is Act.b
    assert [(um(c.x0), um(c.x1)) for c in columns] == [
        (0.24, 0.58), (0.58, 0.71), (0.71, 1.05), (1.05, 1.26), (1.26, 1.6), (1.6, 1.73), (1.73, 2.07)]
    assert [box[:2] for box in activ_boxes(cell, "n")] == [(0.24, 1.05), (1.26, 2.07)]
    assert [cell.strip_end(i) for i in (0, 2, 4, 6)] == ["start", "end", "start", "end"]


def test_break_extra_widens_the_gap(tmp_path):
    cell = pair_cell(tmp_path)
    columns = cell.place(two_strips(extra=0.05), nm(0.24))
    assert um(columns[3].x1 - columns[3].x0) == 0.26


def test_contacts_at_a_break_sit_at_the_strip_ends(tmp_path):
    cell = pair_cell(tmp_path)
    cell.place(two_strips(), nm(0.24))
    cell.draw_rows()
    left = cell.slot_contacts(2, "n", "low", 1)[0]
    right = cell.slot_contacts(4, "n", "low", 1)[0]
    # Cnt.c from the Activ's end on each side of the gap
    assert (um(left[2]), um(right[0])) == (1.05 - 0.07, 1.26 + 0.07)


@pytest.mark.parametrize("columns, message", [
    ([Break(), Slot("Y", "Y"), Gate("MN0", "MP0"), Slot("VSS", "VDD")], "start and end with a diffusion slot"),
    ([Slot("Y", "Y"), Gate("MN0", "MP0"), Slot("VSS", "VDD"), Break(), Break(), Slot("VSS", "VDD"),
      Gate("MN1", "MP1"), Slot("Z", "Z")], "two breaks follow each other"),
    ([Slot("Y", "Y"), Gate("MN0", "MP0"), Break(), Slot("VSS", "VDD"), Gate("MN1", "MP1"), Slot("Z", "Z")],
     "a break must sit between two slots"),
    ([Slot("Y", "Y"), Gate("MN0", "MP0"), Slot("VSS", "VDD"), Break(), Slot("VSS", "VDD"), Break(),
      Slot("VSS", "VDD"), Gate("MN1", "MP1"), Slot("Z", "Z")], "slot 4 .VSS. is a strip without a gate"),
    ([Slot("Y", "Y"), Gate("MN0", "MP0"), Slot("VSS", "VDD", contact_n=False, contact_p=False), Break(),
      Slot("VSS", "VDD"), Gate("MN1", "MP1"), Slot("Z", "Z")], "end slot 2 must be contacted"),
])
def test_garbled_strips_are_refused(tmp_path, columns, message):
    with pytest.raises(LayoutError, match=message):
        pair_cell(tmp_path).place(columns, nm(0.24))


# ROW ALIGNMENT AND LIMITS

def test_high_alignment_puts_the_pmos_under_its_limit(tmp_path):
    cell = pair_cell(tmp_path, align={"p": "high"}, p2="720n")
    cell.place(two_strips(), nm(0.24))
    cell.draw_rows()
    # pSD.i keeps a PMOS gate 0.30 under the PMOS pSD's top edge at 3.60
    assert [box[2:] for box in activ_boxes(cell, "p")] == [(2.18, 3.3), (2.58, 3.3)]
    assert [box[2:] for box in activ_boxes(cell, "n")] == [(0.48, 1.22), (0.48, 1.22)]


def test_unknown_alignment_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="row alignment p=middle"):
        pair_cell(tmp_path, align={"p": "middle"})


def test_pmos_that_fills_the_row_is_drawn(tmp_path):
    cell = pair_cell(tmp_path, p1="1.24u")
    cell.place(two_strips(), nm(0.24))
    cell.draw_rows()
    assert activ_boxes(cell, "p")[0][2:] == (2.06, 3.3)


def test_pmos_just_past_the_row_is_refused(tmp_path):
    with pytest.raises(LayoutError, match=r"MP0 .1.245 um. does not fit in its row .1.240 um."):
        pair_cell(tmp_path, p1="1.245u").place(two_strips(), nm(0.24))


# STEPS BETWEEN WIDTHS

def n_top_at(cell, x):
    """Top of the NMOS Activ at x (um)."""
    probe = cell.region("Activ") & db.Region(db.Box(nm(x), nm(0.3), nm(x) + 1, nm(1.6)))
    return um(probe.bbox().top)


def test_step_follows_the_slot_middle_when_the_slot_is_wide(tmp_path):
    cell = pair_cell(tmp_path, n2="420n")
    columns = cell.place(shared_supply(extra=0.10), nm(0.24))
    cell.draw_rows()
    # The slot is 0.48 wide, so its middle lies 0.24 past the wide gate, beyond Act.c
    assert (um(columns[1].x1), um(columns[2].middle)) == (0.71, 0.95)
    assert (n_top_at(cell, 0.945), n_top_at(cell, 0.955)) == (1.22, 0.9)


def test_step_reaches_act_c_past_a_wider_gate(tmp_path):
    cell = pair_cell(tmp_path, n2="420n")
    columns = cell.place(shared_supply(), nm(0.24))
    cell.draw_rows()
    # The slot's middle is 0.19 from the wide gate, short of Act.c (0.23)
    assert (um(columns[1].x1), um(columns[2].middle)) == (0.71, 0.9)
    assert (n_top_at(cell, 0.935), n_top_at(cell, 0.945)) == (1.22, 0.9)


def test_narrowest_slot_for_a_step_is_drawn(tmp_path):
    cell = pair_cell(tmp_path, n2="420n")
    cell.place(shared_supply(extra=0.12, contacted=False), nm(0.24))
    cell.draw_rows()


def test_slot_just_too_narrow_for_a_step_is_refused(tmp_path):
    cell = pair_cell(tmp_path, n2="420n")
    cell.place(shared_supply(extra=0.115, contacted=False), nm(0.24))
    with pytest.raises(LayoutError, match=r"slot 2 .VSS. is too narrow for the step from MN0 to the "
                                          r"narrower MN1"):
        cell.draw_rows()


def test_wider_gate_on_the_right_steps_leftwards(tmp_path):
    cell = pair_cell(tmp_path, n1="420n")
    columns = cell.place(shared_supply(), nm(0.24))
    cell.draw_rows()
    assert um(columns[3].x0) == 1.09
    assert (n_top_at(cell, 0.855), n_top_at(cell, 0.865)) == (0.9, 1.22)


# CONTACTS AND TRACKS

def test_tracks_by_hand(tmp_path):
    cell = pair_cell(tmp_path, align={"p": "high"})
    tracks = {key: (um(a), um(b)) for key, (a, b) in cell.tracks().items()}
    # t1 0.18 over the VSS contacts (0.55 to 0.71), then the least pitch of 0.34; t4 rises to
    # cover the grid row at 2.10; the band ends 0.18 under the VDD contacts (3.07 to 3.23)
    assert tracks == {"t1": (0.89, 1.05), "t2": (1.23, 1.39), "t3": (1.57, 1.73), "t4": (1.94, 2.1),
                      "t5": (2.28, 2.44), "band": (2.73, 2.89)}


def test_tracks_need_a_high_pmos_row(tmp_path):
    with pytest.raises(LayoutError, match="channel tracks need the NMOS row low and the PMOS row high"):
        pair_cell(tmp_path).tracks()


def test_gate_contact_at_cnt_e_is_drawn(tmp_path):
    cell = pair_cell(tmp_path)
    cell.place(two_strips(), nm(0.24))
    cell.draw_rows()
    # NMOS top at 1.22, so the contact's bottom may sit at 1.36
    box = cell.gate_contact(1, nm(1.36 + 0.08))
    assert um(box[1]) == 1.36


def test_gate_contact_just_inside_cnt_e_is_refused(tmp_path):
    cell = pair_cell(tmp_path)
    cell.place(two_strips(), nm(0.24))
    cell.draw_rows()
    with pytest.raises(LayoutError, match="closer than Cnt.e"):
        cell.gate_contact(1, nm(1.355 + 0.08))
    with pytest.raises(LayoutError, match="closer than Cnt.e"):
        cell.gate_contact(5, nm(2.06 - 0.135 - 0.08))


def test_gate_contact_on_a_slot_is_refused(tmp_path):
    cell = pair_cell(tmp_path)
    cell.place(two_strips(), nm(0.24))
    with pytest.raises(LayoutError, match="column 2 is not a gate"):
        cell.gate_contact(2, nm(1.6))


def test_slot_contact_outside_its_activ_is_refused(tmp_path):
    cell = pair_cell(tmp_path)
    cell.place(two_strips(), nm(0.24))
    cell.draw_rows()
    assert um(cell.slot_contact(0, "n", nm(1.22 - 0.07 - 0.16))[3]) == 1.15
    with pytest.raises(LayoutError, match="slot 0 .Y. has no room for a contact at y 0.995"):
        cell.slot_contact(0, "n", nm(0.995))


# OUTPUT ARMS

def test_arm_runs_from_the_strap_past_the_next_grid_column(tmp_path):
    cell = pair_cell(tmp_path, sites=5)
    cell.place(two_strips(), nm(0.15))
    cell.draw_rows()
    # The Y strap spans 0.17 to 0.43, short of the grid column at 0.48
    strap = cell.output(0, "Y", arm=nm(2.94))
    assert (um(strap[0]), um(strap[2])) == (0.17, 0.43)
    assert tuple(um(v) for v in cell.pins["Y"]) == (0.43, 2.86, 0.53, 3.02)


def test_arm_on_a_strap_that_covers_the_grid_is_refused(tmp_path):
    cell = pair_cell(tmp_path, sites=5)
    cell.place(two_strips(), nm(0.24))
    cell.draw_rows()
    with pytest.raises(LayoutError, match="the Y strap covers the grid and needs no arm"):
        cell.output(0, "Y", arm=nm(2.94))


@pytest.mark.parametrize("size, refused", [((0.21, 0.29), False), ((0.20, 0.29), True), ((0.21, 0.28), True),
                                           ((0.29, 0.21), False)])
def test_landing_just_either_side_of_a_via1_landing(tmp_path, size, refused):
    cell = pair_cell(tmp_path)
    box = (0, nm(0.89), nm(size[0]), nm(0.89 + size[1]))
    if refused:
        with pytest.raises(LayoutError, match="smaller than a Via1 landing"):
            cell.landing("A", box)
    else:
        cell.landing("A", box)
