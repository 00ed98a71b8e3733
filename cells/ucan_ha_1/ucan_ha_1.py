#!/usr/bin/env python3
"""Layout generator of ucan_ha_1; device sizes come from ucan_ha_1.cdl."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from ucan.layout import Break, Cell, Gate, Slot, generator_main, middle, nm, read_subckt  # noqa: E402

NAME = "ucan_ha_1"
SITES = 12
ACTIV_LEFT = 0.21

# Diffusion order, shared by both rows. The CO inverter and NAND2 take the first strip. The
# second pairs the NOR2's parallel NMOS with the AOI21's parallel PMOS, and the AOI21's NMOS
# stack with the NOR2's PMOS stack. The AOI21's NR pair stands alone at the right end.
COLUMNS = [
    Slot("CO", "CO"),
    Gate("MN0", "MP0"),
    Slot("VSS", "VDD", extra=0.02),  # CN riser and the inverter's gate contact
    Gate("MN1", "MP1"),
    Slot("n1", "CN", contact_n=False),
    Gate("MN2", "MP2"),
    Slot("CN", "VDD"),
    Break(),
    Slot("VSS", "VDD"),
    Gate("MN3", "MP3"),
    Slot("NR", "p1"),
    Gate("MN4", "MP4"),
    Slot("VSS", "VDD"),
    Gate("MN5", "MP5"),
    Slot("n2", "p2", contact_n=False, contact_p=False),
    Gate("MN6", "MP6"),
    Slot("S", "NR"),
    Break(),
    Slot("VSS", "p1"),  # NR riser
    Gate("MN7", "MP7"),
    Slot("S", "S"),
]

# Gate pads that grow away from a neighbour across an uncontacted slot, or from a grown pad
GROW = {9: "left", 11: "left", 13: "left", 15: "right"}


def build(cdl_path=HERE / f"{NAME}.cdl"):
    cell = Cell(NAME, read_subckt(cdl_path, NAME), SITES, align={"p": "high"})
    cell.draw_template()
    columns = cell.place(COLUMNS, nm(ACTIV_LEFT))
    cell.draw_rows()
    r = cell.r
    size, endcap, space = r("Cnt.a"), r("M1.c1"), r("M1.b")
    half, pad = size // 2, size // 2 + r("Cnt.d")

    # TRACKS
    # t1 joins the S slots and carries CN's NMOS slot to its riser, t2 carries NR's NMOS slot
    # to the NR riser, t3 and t4 carry A and B, t5 joins the PMOS slots of CN and NR to their
    # risers, and the band joins the two p1 slots.
    tracks = cell.tracks()
    t1, t2, t5, band = tracks["t1"], tracks["t2"], tracks["t5"], tracks["band"]

    # SUPPLY CONTACTS
    vss = {}
    for number, item in enumerate(columns):
        if isinstance(item, Slot):
            if item.n == "VSS":
                vss[number] = cell.supply(number, "n", 1)[0]
            if item.p == "VDD":
                cell.supply(number, "p", 1)

    # OUTPUTS
    # The Activ's left edge puts both straps on a grid column, so neither takes an arm.
    co = cell.output(0, "CO")
    s = cell.output(len(columns) - 1, "S")

    def n_contact(number, track):
        """A contact at the top edge of an NMOS slot, strapped up to a track."""
        return cell.strap(cell.slot_contacts(number, "n", "high", 1)[0], track)

    # CN: NMOS slot up to t1 and PMOS slot down to t5, both left to a riser through the
    # inverter's gate contact. The NMOS contact sits low, clear of A's landing.
    con_x = co[2] + space + half
    cn_n = cell.strap(cell.slot_contact(6, "n", t1[1] - endcap - size), t1)
    cell.metal(con_x - half, t1[0], cn_n[2] + endcap, t1[1])
    cn_p = cell.strap(cell.slot_contact(4, "p", band[0]), t5)
    cell.metal(con_x - half, t5[0], cn_p[2], t5[1])
    cell.metal(con_x - half, t1[0], con_x + half, t5[1])
    cell.gate_contact(1, middle(tracks["t4"]) - 2 * pad - r("Gat.b"), x=con_x)

    # S: the stack's slot along t1 to the output strap, over the VSS slot of the NR pair. Its
    # contact sits low enough for t2 to pass over it.
    s_n = cell.strap(cell.slot_contact(16, "n", t1[1] - endcap - size), t1)
    cell.metal(s_n[0] - endcap, t1[0], s[2], t1[1])

    # NR: a riser over the VSS slot of the NR pair, with the AOI21's NR gate contact on it. The
    # NOR2's NMOS slot reaches it along t2 and its PMOS slot along t5.
    nr_x = middle((vss[18][0], vss[18][2]))
    nr_n = n_contact(10, t2)
    cell.metal(nr_n[0] - endcap, t2[0], nr_x + half, t2[1])
    nr_p = cell.strap(cell.slot_contact(16, "p", t5[0] + endcap), t5)
    cell.metal(nr_p[0] - endcap, t5[0], nr_x + half, t5[1])
    cell.metal(nr_x - half, t2[0], nr_x + half, t5[1])
    cell.gate_contact(19, middle(tracks["t3"]), x=nr_x)

    # P1: both PMOS slots on the band, over the VDD slot, the stack and NR's low contact
    cell.join([cell.slot_contact(10, "p", band[0]), cell.slot_contact(18, "p", band[0])], band)

    # INPUTS
    between = (con_x + half + space, nr_x - half - space)
    pins = {net: cell.track_input(net, tracks[track], GROW, between)
            for net, track in (("A", "t3"), ("B", "t4"))}

    # Via1 landings, each in a gap of the tracks beside its pin and M1.b from them: A below its
    # left end, where t2 has not begun, and B above it, between the pieces of t5. A's landing
    # stays under 1.0 um long, so that M1.e does not ask 0.22 um between it and B's track.
    a_right = nr_n[0] - endcap - space
    cell.landing("A", (a_right - nm(0.95), t2[0], a_right, pins["A"][3]))
    b_x = columns[11].middle
    cell.landing("B", (b_x - nm(0.33), pins["B"][1], b_x + nm(0.33), band[0] - space))

    cell.check_nets()
    return cell


def main(argv=None):
    return generator_main(NAME, build, HERE / f"{NAME}.cdl", argv)


if __name__ == "__main__":
    sys.exit(main())
