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


# DEVICES TOO NARROW FOR A CONTACT

def narrow_pair(middle=0.06, ends=0.06):
    return [Slot("Y", "Y", extra=ends), Gate("MN0", "MP0"), Slot("VSS", "VDD", extra=middle),
            Gate("MN1", "MP1"), Slot("Z", "Z", extra=ends)]


def test_contact_between_two_narrow_devices_takes_activ_of_its_own(tmp_path):
    cell = pair_cell(tmp_path, p1="150n", p2="150n", align={"p": "high"})
    cell.place(narrow_pair(), nm(0.24))
    cell.draw_rows()
    contact = cell.slot_contacts(2, "p", "high", 1)[0]
    enclosure = cell.r("Cnt.c")
    grown = db.Region(db.Box(*contact)).sized(enclosure)
    assert (grown - cell.region("Activ")).is_empty()
    # The contact's Activ is a contact high at the row's top and keeps Gat.d from both gates
    assert cell.activ_extent(2, "p") == cell.device_extent("p", cell.contact_room())
    box, closer = cell.contact_activ(2, "p")
    assert closer is None
    assert box[0] - cell.columns[1].x1 >= cell.r("Gat.d") and cell.columns[3].x0 - box[2] >= cell.r("Gat.d")
    # Devices that hold a contact need none
    assert cell.contact_activ(2, "n") is None


@pytest.mark.parametrize("extra, refused", [(0.06, False), (0.055, True)])
def test_contact_activ_slot_just_either_side_of_its_width(tmp_path, extra, refused):
    cell = pair_cell(tmp_path, p1="150n", p2="150n", align={"p": "high"})
    cell.place(narrow_pair(middle=extra), nm(0.24))
    cell.draw_rows()
    if refused:
        with pytest.raises(LayoutError, match="too narrow for the Activ around its contact, Gat.d from MP0"):
            cell.slot_contacts(2, "p", "high", 1)
    else:
        cell.slot_contacts(2, "p", "high", 1)


# A COLUMN WITHOUT A PMOS

def keeper_cell(tmp_path, keeper="150n", sites=8):
    text = (CASES / "keeper_row.cdl").read_text().replace("W_K", keeper)
    path = tmp_path / "keeper_row.cdl"
    path.write_text(text)
    return Cell("keeper_row", cdl.read(path, "keeper_row"), sites)


def keeper_columns(extra=0.06):
    return [Slot("VSS", "VDD"), Gate("MN0", "MP0"), Slot("Y", "Y", extra=extra), Gate("MN1", None),
            Slot("VSS", "VDD", extra=extra), Gate("MN2", "MP2"), Slot("Z", "Z")]


def test_pmos_row_breaks_beside_a_column_without_a_pmos(tmp_path):
    cell = keeper_cell(tmp_path)
    columns = cell.place(keeper_columns(), nm(0.24))
    cell.draw_rows()
    # Each PMOS piece ends Cnt.c past its centred contact, which leaves 0.27 um (Act.b is 0.21)
    pieces = activ_boxes(cell, "p")
    assert [box[:2] for box in pieces] == [(0.24, 1.08), (1.35, 2.19)]
    assert [cell.half_end(i, "p") for i in (2, 4)] == [1, -1]
    assert [cell.half_end(i, "n") for i in (2, 4)] == [0, 0]
    # The keeper's poly stops Gat.c above its device, short of the PMOS row
    keeper = columns[3]
    poly = [p.bbox() for p in cell.region("GatPoly").each() if p.bbox().left == keeper.x0]
    assert [(um(b.bottom), um(b.top)) for b in poly] == [(0.3, 0.81)]


def test_contacts_beside_a_narrow_keeper_sit_in_the_wide_activ(tmp_path):
    cell = keeper_cell(tmp_path)
    cell.place(keeper_columns(), nm(0.24))
    cell.draw_rows()
    contacts = [cell.slot_contacts(i, "n", "low", 1)[0] for i in (2, 4)]
    activ = cell.region("Activ")
    enclosure = cell.r("Cnt.c")
    for box in contacts:
        grown = db.Region(db.Box(*box)).sized(enclosure)
        assert (grown - activ).is_empty(), box
    # The wide Activ stops Gat.d short of the keeper's poly
    keeper = cell.columns[3]
    wide = [b.bbox() for b in activ.each() if b.bbox().bottom == cell.row_limits()["n"][0]]
    assert len(wide) == 1
    narrow = db.Region(db.Box(keeper.x0 - cell.r("Gat.d") + 1, nm(0.64), keeper.x1 + cell.r("Gat.d") - 1, nm(0.90)))
    assert (narrow & activ).is_empty()


@pytest.mark.parametrize("extra, refused", [(0.06, False), (0.055, True)])
def test_keeper_slot_just_either_side_of_its_width(tmp_path, extra, refused):
    cell = keeper_cell(tmp_path)
    if refused:
        cell.place(keeper_columns(extra), nm(0.24))
        with pytest.raises(LayoutError, match="too narrow for the step from MN0 to the narrower MN1"):
            cell.draw_rows()
    else:
        cell.place(keeper_columns(extra), nm(0.24))
        cell.draw_rows()


def test_keeper_that_holds_a_contact_needs_no_wider_slot(tmp_path):
    cell = keeper_cell(tmp_path, keeper="300n")
    cell.place(keeper_columns(0.0), nm(0.24))
    cell.draw_rows()
    assert cell.activ_extent(2, "n") == cell.device_extent("n", nm(0.30))


def test_slot_without_a_device_in_its_row_is_refused(tmp_path):
    cell = keeper_cell(tmp_path)
    cell.place(keeper_columns(), nm(0.24))
    cell.draw_rows()
    cell.columns[1].widths.pop("p")
    with pytest.raises(LayoutError, match="slot 2 has no P device on either side"):
        cell.slot_contacts(2, "p", "high", 1)


def test_column_without_a_device_is_refused(tmp_path):
    cell = keeper_cell(tmp_path)
    columns = keeper_columns()
    columns[3] = Gate(None, None)
    with pytest.raises(LayoutError, match="every poly column holds a device"):
        cell.place(columns, nm(0.24))


def test_nmos_row_breaks_beside_a_column_without_an_nmos(tmp_path):
    text = (CASES / "keeper_row.cdl").read_text().replace(
        "MN1 Y Z VSS VSS sg13_lv_nmos m=1 w=W_K l=130.00n ng=1", "MP1 Y Z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1")
    path = tmp_path / "keeper_row.cdl"
    path.write_text(text)
    cell = Cell("keeper_row", cdl.read(path, "keeper_row"), 8)
    columns = keeper_columns(0.0)
    columns[3] = Gate(None, "MP1")
    cell.place(columns, nm(0.24))
    cell.draw_rows()
    # Each piece ends 0.15 past its slot's middle (0.90 and 1.41), which leaves Act.b exactly
    assert [box[:2] for box in activ_boxes(cell, "n")] == [(0.24, 1.05), (1.26, 2.07)]
    assert len(activ_boxes(cell, "p")) == 1
    column = cell.columns[3]
    poly = [p.bbox() for p in cell.region("GatPoly").each() if p.bbox().left == column.x0]
    assert [um(b.bottom) for b in poly] == [1.88]  # Gat.c below the PMOS at the low edge of its row (2.06)


def test_gate_contact_on_a_column_without_a_pmos_reaches_down_to_it(tmp_path):
    cell = keeper_cell(tmp_path)
    cell.place(keeper_columns(), nm(0.24))
    cell.draw_rows()
    keeper = cell.columns[3]
    box = cell.gate_contact(3, nm(1.5))
    poly = [p.bbox() for p in cell.region("GatPoly").each() if p.bbox().left <= keeper.x0 < p.bbox().right]
    assert len(poly) == 1 and um(poly[0].bottom) == 0.3 and um(poly[0].top) == 1.65
    assert um(box[1]) == 1.42


# METAL2 LINKS

def test_via1_covers_by_hand(tmp_path):
    cell = pair_cell(tmp_path)
    cover = cell.via1(nm(1.0), nm(1.5))
    assert tuple(um(v) for v in cover) == (0.9, 1.355, 1.1, 1.645)
    via = next(cell.region("Via1").each()).bbox()
    metal1 = next(cell.region("Metal1").each()).bbox()
    assert (um(via.width()), um(via.height())) == (0.19, 0.19)
    assert (um(metal1.width()), um(metal1.height())) == (0.21, 0.29)


@pytest.mark.parametrize("length, grown", [(0.43, False), (0.425, True)])
def test_link_just_either_side_of_the_metal2_area(tmp_path, length, grown):
    cell = pair_cell(tmp_path)
    cell.link(nm(1.0), nm(1.0), nm(1.0 + length))
    box = next(cell.region("Metal2").each()).bbox()
    assert um(box.width()) == 0.2
    # 0.20 um wide needs 0.72 um of length for Mn.d (0.144 um2); 0.715 grows one grid step each end
    assert um(box.height()) == (0.725 if grown else 0.72)
    assert um(box.bottom) == (0.85 if grown else 0.855)


def test_link_through_three_vias(tmp_path):
    cell = pair_cell(tmp_path)
    cell.link(nm(1.0), nm(0.6), nm(3.2), nm(1.5))
    assert cell.region("Via1").count() == 3
    box = next(cell.region("Metal2").each()).bbox()
    assert (um(box.bottom), um(box.top)) == (0.455, 3.345)


def test_link_with_one_height_is_refused(tmp_path):
    cell = pair_cell(tmp_path)
    with pytest.raises(LayoutError, match="needs two heights"):
        cell.link(nm(1.0), nm(1.0))


# UCAN_FA14_1 ROWS

def test_fa14_places_every_device_in_twenty_two_sites():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "cells" / "ucan_fa14_1" / "ucan_fa14_1.py"
    spec = importlib.util.spec_from_file_location("ucan_fa14_1_generator", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cell = module.build()
    assert cell.sites == 22
    placed = {name for item in cell.columns if isinstance(item, Gate) for name in (item.n, item.p) if name}
    assert placed == set(cell.subckt.devices) and len(placed) == 28
    # Activ ends Act.b/2 inside the cell on the right, as on the left
    right = max(box[1] for box in activ_boxes(cell, "n") + activ_boxes(cell, "p"))
    assert right <= um(cell.width - cell.r("Act.b") // 2)
