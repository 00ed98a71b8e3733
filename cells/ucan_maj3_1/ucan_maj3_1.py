#!/usr/bin/env python3
"""Layout generator of ucan_maj3_1; device sizes come from ucan_maj3_1.cdl."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from ucan.layout import Cell, Gate, LayoutError, Slot, generator_main, nm, read_subckt  # noqa: E402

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
    _, _, supply_a, b1, _, a1, _, c, _, a2, _, b2, _ = columns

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

    # INNER-EDGE BANDS
    # A Metal1 band along the top of the NMOS strip and the bottom of the PMOS strip
    # carries CN and n2/p2; supply contacts sit at the outer edges beneath the rails.
    n_band = (n_top - r("Cnt.c") - size, n_top - r("Cnt.c"))
    p_band = (p_bottom + r("Cnt.c"), p_bottom + r("Cnt.c") + size)

    def band_contact(number, kind):
        return cell.slot_contact(number, kind, n_band[0] if kind == "n" else p_band[0])[0]

    cn_n = band_contact(6, "n")
    cn_p = band_contact(6, "p")
    n2_a = band_contact(8, "n")
    n2_b = band_contact(12, "n")
    p2_a = band_contact(8, "p")
    p2_b = band_contact(12, "p")
    cell.metal(n2_a - endcap, n_band[0], n2_b + size + endcap, n_band[1])
    cell.metal(p2_a - endcap, p_band[0], p2_b + size + endcap, p_band[1])

    # SUPPLY CONTACTS
    for number in (2, 10):
        cell.supply(number, "n", 1)
        cell.supply(number, "p", 2)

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
    cell.gate_contact(1, cn_y, x=cn_x)

    # A: pads on both A gates, joined on the low track
    a1_x = a1.x0 + poly_pad  # pad grows away from B's column
    a_y = (low_track[0] + low_track[1]) // 2
    cell.gate_contact(5, a_y, grow="right")
    cell.gate_contact(9, a_y)

    # C and B: pads on the high track
    hi_y = (high_track[0] + high_track[1]) // 2
    cell.gate_contact(7, hi_y)
    cell.gate_contact(11, hi_y)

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
    cell.output(0, "X")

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
    return generator_main(NAME, build, HERE / f"{NAME}.cdl", argv)


if __name__ == "__main__":
    sys.exit(main())
