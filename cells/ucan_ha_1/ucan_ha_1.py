#!/usr/bin/env python3
"""Layout generator of ucan_ha_1; device sizes come from ucan_ha_1.cdl."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from ucan.layout import Break, Cell, Gate, Slot, generator_main, middle, nm, read_subckt  # noqa: E402

NAME = "ucan_ha_1"
SITES = 11
ACTIV_LEFT = 0.19
ARM = 0.84  # grid row of both output arms

# Diffusion order, shared by both rows. The first strip holds the CO inverter, the NOR2's
# parallel NMOS under the NAND2's parallel PMOS, and the AOI21's NMOS stack under the NOR2's
# PMOS stack. The second holds the NAND2's NMOS stack under the AOI21's A and B PMOS, then the
# AOI21's NR pair, with S in both rows of its end slot.
COLUMNS = [
    Slot("CO", "CO"),
    Gate("MN0", "MP0"),
    Slot("VSS", "VDD", extra=0.02),  # CN riser and the inverter's gate contact
    Gate("MN3", "MP2"),
    Slot("NR", "CN"),
    Gate("MN4", "MP1"),
    Slot("VSS", "VDD", extra=0.05),  # A's pad, grown left, keeps Gat.b from B's
    Gate("MN5", "MP5"),
    Slot("n2", "p2", contact_n=False, contact_p=False),
    Gate("MN6", "MP6"),
    Slot("S", "NR"),
    Break(),
    Slot("CN", "p1"),
    Gate("MN2", "MP3"),
    Slot("n1", "VDD", contact_n=False),
    Gate("MN1", "MP4"),
    Slot("VSS", "p1", extra=0.22),  # p1's contact on the left, the NR riser on the right
    Gate("MN7", "MP7"),
    Slot("S", "S"),
]

# Gate pads that grow away from a neighbour across an uncontacted slot
GROW = {7: "left", 9: "right"}

# Metal1 around the Via1s on CN's contacts, for M1.d (um): a strip under t1 on the NMOS
# contact, and a pad on the PMOS contact
CN_VIA_PAD = 0.43
CONTACT_PAD = (0.26, 0.36)

VDD_CLEARANCE = 0.11  # um from the VDD strap to the Metal1 around the NR link's upper Via1


def build(cdl_path=HERE / f"{NAME}.cdl"):
    cell = Cell(NAME, read_subckt(cdl_path, NAME), SITES, align={"p": "high"})
    cell.draw_template()
    columns = cell.place(COLUMNS, nm(ACTIV_LEFT))
    cell.draw_rows()
    r = cell.r
    size, endcap, space = r("Cnt.a"), r("M1.c1"), r("M1.b")
    half, pad = size // 2, size // 2 + r("Cnt.d")
    via_half, via_side = r("V1.a") // 2, r("V1.c")

    # TRACKS
    # t1 carries NR from the NOR2's NMOS slot to its Metal2 link and S from the stack's slot to
    # the output strap. B runs on t3 and A on t4, t5 carries CN on the left and p1 on the right,
    # and NR runs along the band, which no input pin neighbours. t2 stays empty.
    tracks = cell.tracks()
    t1, t3, t4, t5, band = (tracks[name] for name in ("t1", "t3", "t4", "t5", "band"))

    # SUPPLY CONTACTS
    for number, item in enumerate(columns):
        if isinstance(item, Slot):
            if item.n == "VSS":
                cell.supply(number, "n", 1)
            if item.p == "VDD":
                cell.supply(number, "p", 1)

    # OUTPUTS
    # The rows fill the cell, so neither strap covers a grid column and each takes an arm.
    co = cell.output(0, "CO", arm=nm(ARM))
    s = cell.output(len(columns) - 1, "S", arm=nm(ARM))

    # S: the stack's slot along t1 to the output strap
    s_n = cell.strap(cell.slot_contact(10, "n", t1[1] - endcap - size), t1)
    cell.metal(s_n[0] - endcap, t1[0], s[2], t1[1])

    # CN: a riser left of the NAND2 with the inverter's gate contact, and the NAND2's PMOS slot
    # on t5
    con_x = co[2] + space + half
    cn_y = middle(t4) - 2 * pad - r("Gat.b")
    cell.gate_contact(1, cn_y, x=con_x)
    cell.metal(con_x - half, cn_y - half - endcap, con_x + half, t5[1])
    cn_p = cell.strap(cell.slot_contact(4, "p", cell.activ_extent(4, "p")[0] + r("Cnt.c")), t5)
    cell.metal(con_x - half, t5[0], cn_p[2], t5[1])

    # NR: the NOR2's NMOS slot along t1, up in Metal2 past the VDD slot, and along the band over
    # its PMOS slot to a riser at the right end, which carries the AOI21's NR gate contact. A
    # Via1 along the band overhangs it, so the link stands clear of the VDD strap by enough to
    # keep M1.b on the diagonal.
    vdd_strap = columns[6].middle + half + endcap
    nr_x = vdd_strap + r("V1.c1") + via_half + nm(VDD_CLEARANCE)
    cn_n = cell.slot_contacts(12, "n", "low", 1)[0]
    cn_via_y = cn_n[3] - via_side - via_half
    nr_y = cn_via_y + r("Mn.a") + r("Mn.b")  # the NR link starts Mn.b above the CN bar
    nr_n = cell.strap(cell.slot_contacts(4, "n", "high", 1)[0], t1)
    cell.metal(nr_n[0] - endcap, t1[0], nr_x + via_half + r("V1.c1"), t1[1])
    cell.link(nr_x, nr_y, middle(band), along=(nr_y, middle(band)))
    riser_right = s[0] - space
    riser_x = riser_right - half
    cell.metal(nr_x - via_half - r("V1.c1"), band[0], riser_right, band[1])
    cell.slot_contact(10, "p", band[0])
    cell.metal(riser_x - half, middle(t3) - half - endcap, riser_right, band[1])
    cell.gate_contact(17, middle(t3), x=riser_x)

    # CN's NMOS slot lies right of S's slot, which leaves along t1 to the right, and under p1
    # and NR, so it joins the PMOS contact in Metal2: along the bottom of the cell under S and
    # NR, and up over NR's NMOS contact. The lower Via1 sits low in the contact's Metal1, which
    # ends M1.b under t1.
    cn_x = (cn_n[0] + cn_n[2]) // 2
    cn_p_x, cn_p_y = (cn_p[0] + cn_p[2]) // 2, (cn_p[1] + cn_p[3]) // 2
    low = cell.via1(cn_x, cn_via_y, along=True)
    width = nm(CN_VIA_PAD)
    cell.metal(cn_x - width // 2, cn_via_y - via_half - via_side, cn_x + width // 2, cn_n[3])
    high = cell.via1(cn_p_x, cn_p_y)
    pad_x, pad_y = (nm(value) // 2 for value in CONTACT_PAD)
    cell.metal(cn_p_x - pad_x, cn_p_y - pad_y, cn_p_x + pad_x, cn_p_y + pad_y)
    cell.box("Metal2", high[0], low[1], high[2], high[3])
    cell.box("Metal2", high[0], low[1], low[2], low[1] + r("Mn.a"))

    # P1: both PMOS slots on t5, the right one's contact at the left of its slot, M1.b clear of
    # the NR riser
    p1_left = cell.strap(cell.slot_contact(12, "p", t5[0] + endcap), t5)
    x0 = columns[16].x0 + r("Cnt.f")
    y0 = t5[0] + endcap
    cell.box("Cont", x0, y0, x0 + size, y0 + size)
    cell.strap((x0, y0, x0 + size, y0 + size), t5)
    cell.metal(p1_left[0] - endcap, t5[0], x0 + size, t5[1])

    # INPUTS
    between = (con_x + half + space, riser_x - half - space)
    for net, track in (("A", t4), ("B", t3)):
        cell.track_input(net, track, GROW, between)

    # Via1 landings, each in a gap of the tracks beside its pin, M1.b from them and clear of
    # the Metal2: A above its middle, between CN's and p1's pieces of t5 and right of the NR
    # link, and B below its right end, in the empty t2 over S and right of the CN bar, so that
    # the two take different Metal2 columns.
    a_left = nr_x + via_half + r("Mn.c") + nm(0.2)
    cell.landing("A", (a_left, t4[0], p1_left[0] - endcap - space, t5[1]))
    b_right = riser_x - half - space
    cell.landing("B", (b_right - nm(0.4), t1[1] + space, b_right, t3[1]))

    cell.check_nets()
    return cell


def main(argv=None):
    return generator_main(NAME, build, HERE / f"{NAME}.cdl", argv)


if __name__ == "__main__":
    sys.exit(main())
