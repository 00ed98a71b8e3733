#!/usr/bin/env python3
"""Layout generator of ucan_maj3_1; device sizes come from ucan_maj3_1.cdl."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from ucan.layout import Cell, Gate, LayoutError, Slot, nm, read_subckt  # noqa: E402
from ucan.lef import write_lef  # noqa: E402

NAME = "ucan_maj3_1"
SITES = 8
ACTIV_LEFT = 0.24

# Diffusion order, shared by both rows: the output inverter, then the mirror carry as
# one strip whose two n2/p2 pieces are joined in Metal1 along the row's inner edge.
COLUMNS = [
    Slot("X", "X"),
    Gate("MN0", "MP0"),
    Slot("VSS", "VDD", extra=0.14),  # room for the inverter's gate contact beside it
    Gate("MN1", "MP1"),
    Slot("n1", "p1", contact_n=False, contact_p=False),
    Gate("MN2", "MP2"),
    Slot("CN", "CN"),
    Gate("MN3", "MP3"),
    Slot("n2", "p2"),
    Gate("MN4", "MP4"),
    Slot("VSS", "VDD"),
    Gate("MN5", "MP5"),
    Slot("n2", "p2"),
]


def build(cdl_path=HERE / f"{NAME}.cdl"):
    cell = Cell(NAME, read_subckt(cdl_path, NAME), SITES)
    cell.draw_template()
    columns = cell.place(COLUMNS, nm(ACTIV_LEFT))
    cell.draw_rows()
    _, inverter, supply_a, b1, _, a1, cn_slot, c, n2_slot, a2, supply_b, b2, n2_end = columns

    r = cell.r
    for kind in ("n", "p"):
        mirror = {gate.widths[kind] for gate in columns[3::2]}
        if len(mirror) != 1:
            raise LayoutError(f"{NAME}: the mirror devices of one row must share a width, "
                              f"because the inner-edge bands follow it")
    size, endcap, space = r("Cnt.a"), r("M1.c1"), r("M1.b")
    limits = cell.row_limits()
    n_bottom, p_bottom = limits["n"][0], limits["p"][0]
    n_top = n_bottom + b1.widths["n"]  # mirror devices, lower than the inverter
    vss_rail_top = nm(cell.t["rails"]["vss_y"] + cell.t["rails"]["width"] / 2)
    vdd_rail_bottom = nm(cell.t["rails"]["vdd_y"] - cell.t["rails"]["width"] / 2)

    # INNER-EDGE BANDS
    # A Metal1 band along the top of the NMOS strip and the bottom of the PMOS strip
    # carries CN and n2/p2; supply contacts sit at the outer edges beneath the rails.
    n_band = (n_top - r("Cnt.c") - size, n_top - r("Cnt.c"))
    p_band = (p_bottom + r("Cnt.c"), p_bottom + r("Cnt.c") + size)

    def band_contact(slot, band):
        x0 = slot.middle - size // 2
        if slot is n2_end:
            x0 = slot.x1 - r("Cnt.c") - size
        cell.box("Cont", x0, band[0], x0 + size, band[1])
        return x0

    cn_n = band_contact(cn_slot, n_band)
    cn_p = band_contact(cn_slot, p_band)
    n2_a = band_contact(n2_slot, n_band)
    n2_b = band_contact(n2_end, n_band)
    p2_a = band_contact(n2_slot, p_band)
    p2_b = band_contact(n2_end, p_band)
    cell.metal(n2_a - endcap, n_band[0], n2_b + size + endcap, n_band[1])
    cell.metal(p2_a - endcap, p_band[0], p2_b + size + endcap, p_band[1])

    # SUPPLY CONTACTS
    # The stub's sides take the endcap so that its top can stop at the contact.
    def supply(slot, kind, count):
        boxes = cell.slot_contacts(columns.index(slot), kind, "low" if kind == "n" else "high", count)
        x0, x1 = boxes[0][0] - endcap, boxes[0][2] + endcap
        if kind == "n":
            cell.metal(x0, vss_rail_top - space, x1, max(box[3] for box in boxes))
        else:
            cell.metal(x0, min(box[1] for box in boxes), x1, vdd_rail_bottom + space)

    supply(supply_a, "n", 1)
    supply(supply_b, "n", 1)
    supply(supply_a, "p", 2)
    supply(supply_b, "p", 2)

    # GATE CONTACTS
    channel_low = n_band[1] + space
    channel_high = p_band[0] - space
    pad_height = size + 2 * endcap
    low_track = (channel_low, channel_low + pad_height)
    high_track = (low_track[1] + space, low_track[1] + space + pad_height)
    if high_track[1] > channel_high:
        raise LayoutError(f"{NAME}: the channel holds no second track")
    poly_pad = size // 2 + r("Cnt.d")

    # Inverter input: poly jogs right into the channel above the supply slot
    cn_x = supply_a.x0 + r("Cnt.f") + size // 2
    cn_y = (low_track[0] + high_track[1]) // 2
    cell.box("GatPoly", inverter.x0, cn_y - poly_pad, cn_x + poly_pad, cn_y + poly_pad)
    cell.poly_contact(cn_x, cn_y)

    # A: pads on both A gates, joined on the low track
    a1_x = a1.x0 + poly_pad  # pad grows away from B's column
    a_y = (low_track[0] + low_track[1]) // 2
    cell.poly_contact(a1_x, a_y)
    cell.poly_contact(a2.middle, a_y)

    # C and B: pads on the high track
    hi_y = (high_track[0] + high_track[1]) // 2
    cell.poly_contact(c.middle, hi_y)
    cell.poly_contact(b2.middle, hi_y)

    # B: the two B columns are joined in poly above the PMOS strip
    p_mirror_top = p_bottom + b1.widths["p"]
    link_bottom = p_mirror_top + r("Gat.c") + r("Gat.b")
    link_top = link_bottom + r("Gat.a")
    tie_bottom = nm(cell.t["ties"]["vdd_activ_y"][0])
    if link_top + r("Gat.d") > tie_bottom:
        raise LayoutError(f"{NAME}: no room for the B poly link above the PMOS strip")
    cell.box("GatPoly", b1.x0, p_bottom, b1.x1, link_top)
    cell.box("GatPoly", b2.x0, p_bottom, b2.x1, link_top)
    cell.box("GatPoly", b1.x0, link_bottom, b2.x1, link_top)

    # CN: both bands run left from the CN slot to a riser through the inverter's gate contact
    cell.metal(cn_x - size // 2, n_band[0], cn_n + size + endcap, n_band[1])
    cell.metal(cn_x - size // 2, p_band[0], cn_p + size + endcap, p_band[1])
    cell.metal(cn_x - size // 2, n_band[0], cn_x + size // 2, p_band[1])

    # OUTPUT X
    n_boxes = cell.slot_contacts(0, "n", "low")
    p_boxes = cell.slot_contacts(0, "p", "all")
    x0 = n_boxes[0][0] - endcap
    x_pin = (x0, n_boxes[0][1] - endcap, x0 + size + 2 * endcap, p_boxes[-1][3] + endcap)
    cell.pin("X", x_pin)

    # INPUT PINS
    half = size // 2 + endcap
    cell.pin("A", cell.pad((a1_x - half, low_track[0], a2.middle + half, low_track[1])))
    cell.pin("C", cell.pad((c.middle - half, high_track[0], c.middle + half, high_track[1]),
                           right_limit=b2.middle - half - space))
    cell.pin("B", cell.pad((b2.middle - half, high_track[0], b2.middle + half, high_track[1]),
                           left_limit=c.middle + half + space))

    cell.check_nets()
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Draw {NAME} and write its GDS and LEF.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--lef")
    parser.add_argument("--cdl", default=str(HERE / f"{NAME}.cdl"))
    args = parser.parse_args(argv)
    try:
        cell = build(args.cdl)
        cell.write_gds(args.gds)
        if args.lef:
            write_lef(cell.top, args.lef, cell.rules, cell.subckt.directions, order=cell.subckt.ports,
                      antenna=cell.antenna_areas())
    except (LayoutError, ValueError) as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
