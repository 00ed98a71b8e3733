#!/usr/bin/env python3
"""Layout generator of ucan_fa_1; device sizes come from ucan_fa_1.cdl."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from ucan.layout import Break, Cell, Gate, Slot, generator_main, middle, nm, read_subckt  # noqa: E402

NAME = "ucan_fa_1"
SITES = 17
ACTIV_LEFT = 0.22

# Diffusion order, shared by both rows. The mirror adder has four nets of odd degree
# (VSS, n2, CO and S), so it takes two strips: the CO inverter and carry stage, then the sum
# stage and the S inverter. n2 and n5 each sit in two slots, joined in Metal1.
COLUMNS = [
    Slot("CO", "CO"),
    Gate("MN0", "MP0"),
    Slot("VSS", "VDD", extra=0.10),  # CON riser and the inverter's gate contact
    Gate("MN1", "MP1"),
    Slot("n1", "p1", contact_n=False, contact_p=False),
    Gate("MN2", "MP2"),
    Slot("CON", "CON"),
    Gate("MN3", "MP3"),
    Slot("n2", "p2"),
    Gate("MN4", "MP4"),
    Slot("VSS", "VDD"),
    Gate("MN5", "MP5"),
    Slot("n2", "p2"),
    Break(),
    Slot("VSS", "VDD"),
    Gate("MN6", "MP6"),
    Slot("n5", "p5"),
    Gate("MN7", "MP7"),
    Slot("VSS", "VDD"),
    Gate("MN8", "MP8"),
    Slot("n5", "p5"),
    Gate("MN9", "MP9"),
    Slot("SN", "SN"),
    Gate("MN10", "MP10"),
    Slot("n4", "p4", contact_n=False, contact_p=False),
    Gate("MN11", "MP11"),
    Slot("n3", "p3", contact_n=False, contact_p=False, extra=0.17),  # pad of the boxed-in CI gate
    Gate("MN12", "MP12"),
    Slot("VSS", "VDD", extra=0.10),  # SN riser and the inverter's gate contact
    Gate("MN13", "MP13"),
    Slot("S", "S"),
]

# Gate pads that grow away from a neighbour across an uncontacted slot, or from a grown pad
GROW = {3: "left", 5: "right", 7: "right", 23: "left", 25: "right", 27: "right"}


def build(cdl_path=HERE / f"{NAME}.cdl"):
    cell = Cell(NAME, read_subckt(cdl_path, NAME), SITES, align={"p": "high"})
    cell.draw_template()
    columns = cell.place(COLUMNS, nm(ACTIV_LEFT))
    cell.draw_rows()
    r = cell.r
    size, endcap, space = r("Cnt.a"), r("M1.c1"), r("M1.b")
    half = size // 2

    # TRACKS
    # t1 joins NMOS diffusion nets, t2 to t4 carry A, B and CI, and t5 carries CON to the
    # sum stage. PMOS diffusion nets are joined on the band under the VDD contacts.
    tracks = cell.tracks()
    t1, t5, band = tracks["t1"], tracks["t5"], tracks["band"]

    # SUPPLY CONTACTS
    # Two PMOS contacts beside the CO inverter, one where a band passes over the slot
    for number, item in enumerate(columns):
        if isinstance(item, Slot) and item.n == "VSS":
            cell.supply(number, "n", 1)
            cell.supply(number, "p", 2 if number == 2 else 1)

    # DIFFUSION NETS
    def n_contact(number):
        """A contact at the top edge of an NMOS slot, strapped up to t1.

        Over a device wider than 0.59 the contact stays lower than the edge, so that its endcap
        ends inside t1 and keeps M1.b from the input pin on t2.
        """
        _, top = cell.activ_extent(number, "n")
        y0 = min(top - r("Cnt.c"), t1[1] - endcap) - size
        return cell.strap(cell.slot_contact(number, "n", y0), t1)

    def p_contact(number):
        return cell.slot_contact(number, "p", band[0])

    cell.join([n_contact(8), n_contact(12)], t1)
    cell.join([p_contact(8), p_contact(12)], band)
    cell.join([n_contact(16), n_contact(20)], t1)
    cell.join([p_contact(16), p_contact(20)], band)

    # OUTPUTS
    co = cell.output(0, "CO")
    s = cell.output(len(columns) - 1, "S")

    # The inverters' gate contacts sit on their risers, clear of the A pads on t2
    inverter_y = middle(tracks["t2"]) + 2 * (half + r("Cnt.d")) + r("Gat.b")

    # CON: NMOS slot up to t1 and left to a riser through the inverter's gate contact; PMOS
    # slot down to t5, which runs from the riser to the sum stage's CON gate.
    con_x = co[2] + space + half
    con_n = n_contact(6)
    cell.metal(con_x - half, t1[0], con_n[2] + endcap, t1[1])
    cell.strap(p_contact(6), t5)
    cell.metal(con_x - half, t1[0], con_x + half, t5[1])
    cell.gate_contact(1, inverter_y, x=con_x)
    # MP8 is wider than MP9, so the Activ steps Act.c past MP8's gate; the CON contact moves
    # right just enough to keep Cnt.e from that step, and no further, because the CI landing
    # sits M1.b past the end of t5.
    g9_x = max(columns[21].middle, columns[19].x1 + r("Act.c") + r("Cnt.e") + half)
    g9 = cell.gate_contact(21, middle(t5), x=g9_x)
    cell.metal(con_x - half, t5[0], g9[2] + endcap, t5[1])

    # SN: both rows run right on t1 and the band to a riser through the inverter's gate contact
    sn_x = s[0] - space - half
    sn_n = n_contact(22)
    cell.metal(sn_n[0] - endcap, t1[0], sn_x + half, t1[1])
    sn_p = p_contact(22)
    cell.metal(sn_p[0] - endcap, band[0], sn_x + half, band[1])
    cell.metal(sn_x - half, t1[0], sn_x + half, band[1])
    cell.gate_contact(29, inverter_y, x=sn_x)

    # INPUTS
    between = (con_x + half + space, sn_x - half - space)
    for net, track in (("A", tracks["t2"]), ("B", tracks["t3"]), ("CI", tracks["t4"])):
        cell.track_input(net, track, GROW, between)

    # Via1 landings, each in a gap of the tracks beside its pin and M1.b from them: A into the
    # gap of t1, B above its left end where CI has not begun, CI above its right end past t5
    for net, box in (("A", (3.64, 0.89, 4.04, 1.23)), ("B", (1.02, 1.73, 1.83, 2.10)),
                     ("CI", (5.94, 2.10, 6.66, 2.55))):
        cell.landing(net, tuple(nm(value) for value in box))

    cell.check_nets()
    return cell


def main(argv=None):
    return generator_main(NAME, build, HERE / f"{NAME}.cdl", argv)


if __name__ == "__main__":
    sys.exit(main())
