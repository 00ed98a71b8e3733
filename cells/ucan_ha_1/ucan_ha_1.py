#!/usr/bin/env python3
"""Layout generator of ucan_ha_1; device sizes come from ucan_ha_1.cdl."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from ucan.layout import Break, Cell, Gate, Slot, generator_main, middle, nm, read_subckt  # noqa: E402

NAME = "ucan_ha_1"
SITES = 10
ACTIV_LEFT = 0.19

# Diffusion order, shared by both rows. The NAND2 and the OAI21 have no common diffusion
# order, so the cell takes two strips: the CO inverter and NAND2, then the OAI21 and the S
# inverter. n2 sits in two slots either side of SN and is joined along the NMOS row's bottom.
COLUMNS = [
    Slot("CO", "CO"),
    Gate("MN0", "MP0"),
    Slot("VSS", "VDD", extra=0.02),  # CN riser and the inverter's gate contact
    Gate("MN1", "MP1"),
    Slot("n1", "CN", contact_n=False),
    Gate("MN2", "MP2"),
    Slot("CN", "VDD"),
    Break(),
    Slot("n2", "VDD"),
    Gate("MN3", "MP3"),
    Slot("SN", "p1", contact_p=False),
    Gate("MN4", "MP4"),
    Slot("n2", "SN"),
    Gate("MN5", "MP5"),
    Slot("VSS", "VDD", extra=0.02),  # SN riser and the inverter's gate contact
    Gate("MN6", "MP6"),
    Slot("S", "S"),
]


def build(cdl_path=HERE / f"{NAME}.cdl"):
    cell = Cell(NAME, read_subckt(cdl_path, NAME), SITES, align={"p": "high"})
    cell.draw_template()
    columns = cell.place(COLUMNS, nm(ACTIV_LEFT))
    cell.draw_rows()
    r = cell.r
    size, endcap, space = r("Cnt.a"), r("M1.c1"), r("M1.b")
    half, pad = size // 2, size // 2 + r("Cnt.d")

    # TRACKS
    # t1 joins NMOS diffusion nets, t2 carries CN to the OAI21, t3 and t4 carry B and A, and
    # t5 joins the PMOS slots of CN and SN to their risers.
    tracks = cell.tracks()
    t1, t2, t5 = tracks["t1"], tracks["t2"], tracks["t5"]

    # SUPPLY CONTACTS
    for number, item in enumerate(columns):
        if isinstance(item, Slot):
            if item.n == "VSS":
                cell.supply(number, "n", 1)
            if item.p == "VDD":
                cell.supply(number, "p", 1)

    # N2: both slots contacted at the bottom edge and joined there, under SN's contact
    n2 = [cell.slot_contacts(number, "n", "low", 1)[0] for number in (8, 12)]
    cell.join(n2, (n2[0][1], n2[0][3]))

    # OUTPUTS
    # Each strap misses the grid, so an arm on the first grid row above t5 reaches the next
    # grid column, beside the supply strap of the neighbouring slot.
    grid_y = nm(cell.t["pins"]["grid_y"])
    arm = -(-(t5[1] + space + r("M1.a") // 2) // grid_y) * grid_y
    co = cell.output(0, "CO", arm=arm)
    s = cell.output(len(columns) - 1, "S", arm=arm)

    def drop(number):
        """A PMOS slot contact on the band, strapped down to t5."""
        return cell.strap(cell.slot_contact(number, "p", tracks["band"][0]), t5)

    # CN: NMOS slot up to t1 and PMOS slot down to t5, both left to a riser through the
    # inverter's gate contact; t2 runs from the riser to the OAI21's CN gate.
    con_x = co[2] + space + half
    cn_n = cell.strap(cell.slot_contacts(6, "n", "high", 1)[0], t1)
    cell.metal(con_x - half, t1[0], cn_n[2] + endcap, t1[1])
    cn_p = drop(4)
    cell.metal(con_x - half, t5[0], cn_p[2], t5[1])
    cell.metal(con_x - half, t1[0], con_x + half, t5[1])
    cell.gate_contact(1, middle(tracks["t4"]) - 2 * pad - r("Gat.b"), x=con_x)
    g5 = cell.gate_contact(13, middle(t2))
    cell.metal(con_x - half, t2[0], g5[2] + endcap, t2[1])

    # SN: NMOS slot on t1 and PMOS slot down to t5, both right to a riser through the
    # inverter's gate contact
    sn_x = s[0] - space - half
    sn_n = cell.slot_contact(10, "n", t1[0])
    cell.metal(sn_n[0] - endcap, t1[0], sn_x + half, t1[1])
    sn_p = drop(12)
    cell.metal(sn_p[0], t5[0], sn_x + half, t5[1])
    cell.metal(sn_x - half, t1[0], sn_x + half, t5[1])
    cell.gate_contact(15, middle(t2) + 2 * pad + r("Gat.b"), x=sn_x)

    # INPUTS
    between = (con_x + half + space, sn_x - half - space)
    for net, track in (("B", tracks["t3"]), ("A", tracks["t4"])):
        cell.track_input(net, track, between=between)

    # Via1 landings, each in a gap of the tracks beside its pin and M1.b from them: A above it
    # between the pieces of t5, B past A's right end
    for net, box in (("A", (1.80, 2.10, 2.60, 2.55)), ("B", (2.965, 1.57, 3.81, 2.10))):
        cell.landing(net, tuple(nm(value) for value in box))

    cell.check_nets()
    return cell


def main(argv=None):
    return generator_main(NAME, build, HERE / f"{NAME}.cdl", argv)


if __name__ == "__main__":
    sys.exit(main())
