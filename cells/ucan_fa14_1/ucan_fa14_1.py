#!/usr/bin/env python3
"""Layout generator of ucan_fa14_1; device sizes come from ucan_fa14_1.cdl."""

import copy
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from ucan.layout import Break, Cell, Gate, Slot, generator_main, nm, read_subckt  # noqa: E402
from ucan.rules import Rules  # noqa: E402

NAME = "ucan_fa14_1"
SITES = 22
ACTIV_LEFT = 0.20  # the S strap then reaches grid column 0.48

# Five strips: the S and CI inverters, the two muxes, the reader and CO inverter, the XOR core
# between the A inverter and the restore and B inverter, and the NMOS of the carry's A = B pull-down.
# Each mux column is split: its NMOS and PMOS belong to one transmission gate and take X and XN, so
# every mux slot holds one net in both rows. The carry's PMOS pull-up lies over the restore and the B
# inverter's NMOS, whose PMOS lies over the restore's B device.
COLUMNS = [
    Slot("S", "S"),
    Gate("MN9", "MP8"),
    Slot("VSS", "VDD", extra=0.02),  # room for the SN pad, jogged clear of the S strap
    Gate("MN6", "MP5"),
    Slot("CIN", "CIN"),
    Break(),
    Slot("CI", "CI"),
    Gate("MN7", "MP6", split=True),
    Slot("SN", "SN"),
    Gate("MN8", "MP7", split=True),
    Slot("CIN", "CIN"),
    Gate("MN10", "MP9", split=True),
    Slot("CON", "CON"),
    Break(extra=0.44),  # keeps XN's link clear of CON's
    Slot("XN", "XN"),
    Gate("MN4", "MP4"),
    Slot("VSS", "VDD"),
    Gate("MN12", "MP11"),
    Slot("CO", "CO"),
    Break(),
    Slot("AN", "VDD"),
    Gate("MN0", "MP0"),
    Slot("VSS", "AN"),
    Gate("MN3", "MP3"),
    Slot("n0", "X", contact_n=False),
    Gate("MN2", "MP2"),
    Slot("X", "BN"),
    Gate("MN13", "MP1"),
    Slot("nr", "VDD", contact_n=False),
    Gate("MN5", "MP10"),
    Slot("VSS", "cp", contact_p=False),
    Gate("MN1", "MP12"),
    Slot("BN", "CON"),
    Break(),
    Slot("CON", None),
    Gate("MN14", None),
    Slot("cn", None, contact_n=False, contact_p=False),
    Gate("MN11", None),
    Slot("VSS", None),
]

# An uncontacted slot cannot hold an Activ step, so the restore's stack node widens by this much
# (um) where its two devices differ. A pass PMOS too narrow to enclose a contact needs the PMOS
# slots of the XOR wider by PASS_STEP, for Activ that runs past the contact and stops Gat.d short
# of its gate. Either way the cell takes one more site.
STACK_STEP = 0.12
PASS_STEP = 0.06

# Channel tracks (centres, um). Gate contacts stand on Y1 or Y2, where they keep Cnt.e from NMOS
# up to 0.84 um and PMOS up to 1.12 um, or on Y3 over a narrow PMOS. The mux's X poly line runs at
# Y2, Gat.b from the XN pads on Y1 and Y3.
Y0, Y1, Y2, Y3, Y4 = (nm(value) for value in (1.14, 1.54, 1.935, 2.33, 2.695))

# CON crosses the XOR strip in Metal2 along the top of the cell, above the links that stop at the
# PMOS contacts taken low (bottom and top, um)
CON_BAND = (3.105, 3.305)

# Sideways jogs of gate pads (um): the SN pad clears the S strap, with its Metal1 endcaps above
# and below the contact, and the CI pad clears the SN pad
OUTPUT_JOG = 0.135
CI_JOG = 0.06

# The pull-down's B gate joins the B inverter's gate in a poly bridge over the BN slot and the break,
# Gat.d above the inverter's NMOS Activ (um)
B_BRIDGE = (1.30, 1.43)

# The pull-down's A pad stands this high (um), Gat.b above the B bridge beside it
A_PULL_PAD = 1.78

# Metal1 around a Via1 on a slot contact, to reach M1.d (um)
CONTACT_PAD = (0.26, 0.36)

# The XOR's PMOS slots and the CO slot take their Via1 this low (um), and their contacts too where
# the Activ allows, which shortens their links beside X's and keeps them under CON's Metal2, with
# Metal1 around them for M1.d (um) that keeps M1.b from Y3
P_LOW = 2.75
P_LOW_PAD = (0.29, 0.32)

# Pin landings (x0, y0, x1, y1; um), each covering a point of the routing grid. Metal2 is free
# above or below CI left of the CIN link, above A over the pull-down, below B over the restore's
# stack node, and beside CO over the break after its link.
CI_LANDING = (0.90, 1.22, 1.50, 1.52)
CO_LANDING = (5.54, 2.09, 5.83, 2.41)
A_LANDING = (9.895, 2.25, 10.185, 2.53)
B_LANDING = (7.975, 1.24, 8.265, 1.62)


def build(cdl_path=HERE / f"{NAME}.cdl"):
    subckt = read_subckt(cdl_path, NAME)
    columns = copy.deepcopy(COLUMNS)
    sites = SITES
    if subckt.devices["MN5"].w != subckt.devices["MN13"].w:
        next(item for item in columns if isinstance(item, Slot) and item.n == "nr").extra = STACK_STEP
        sites = SITES + 1
    rules = Rules()
    if min(subckt.devices[name].w for name in ("MP2", "MP3")) < rules("Cnt.a") + 2 * rules("Cnt.c"):
        passes = [index for index, item in enumerate(columns) if isinstance(item, Gate) and item.p in ("MP2", "MP3")]
        for index in {index + side for index in passes for side in (-1, +1)}:
            columns[index].extra += PASS_STEP
        sites = SITES + 1
    cell = Cell(NAME, subckt, sites, align={"p": "high"})
    cell.draw_template()
    columns = cell.place(columns, nm(ACTIV_LEFT))
    cell.draw_rows()
    r = cell.r
    half, endcap = r("Cnt.a") // 2, r("M1.c1")
    poly_half = r("Gat.a") // 2

    def run(y, x0, x1):
        cell.metal(min(x0, x1), y - half, max(x0, x1), y + half)

    def rise(x, y0, y1):
        """A vertical Metal1 strap at x between two tracks."""
        cell.metal(x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)

    def x_of(index):
        """Centre of a slot's contacts, or of a gate column."""
        if isinstance(columns[index], Gate):
            return columns[index].middle
        return cell._contact_x(index) + half

    def n_contact(index):
        box = cell.slot_contacts(index, "n", "low", 1)[0]
        return (box[1] + box[3]) // 2

    def p_contact(index):
        box = cell.slot_contacts(index, "p", "high", 1)[0]
        return (box[1] + box[3]) // 2

    pad_x, pad_y = (nm(value) // 2 for value in CONTACT_PAD)

    def landing(index, y, lift=0):
        x = x_of(index)
        cell.metal(x - pad_x, y - pad_y + lift, x + pad_x, y + pad_y + lift)
        return y + lift

    def n_via(index):
        return landing(index, n_contact(index))

    def p_via(index):
        # Raised so that it clears a Via1 on Y4 by M1.b
        return landing(index, p_contact(index), lift=nm(0.01))

    def p_low(index):
        """A PMOS slot contact as low as the Activ allows, and the height of its Via1, which stays at
        P_LOW under CON's band where a narrow device pushes the contact higher."""
        bottom, top = cell.activ_extent(index, "p")
        y = min(max(nm(P_LOW), bottom + r("Cnt.c") + half), top - r("Cnt.c") - half)
        cell.slot_contact(index, "p", y - half)
        via = min(y, nm(P_LOW))
        x, (width, height) = x_of(index), (nm(value) // 2 for value in P_LOW_PAD)
        cell.metal(x - width, via - height, x + width, y + height)
        return via

    def wall(index, *tracks):
        """Both rows of a slot joined in Metal2, with a Via1 on each of the net's tracks."""
        return cell.link(x_of(index), n_via(index), p_via(index), *tracks, along=tracks)

    def pad(index, y, **options):
        box = cell.gate_contact(index, y, **options)
        return box[0] - endcap, box[2] + endcap

    def pad_rise(index, y, to, **options):
        """A gate pad with a strap to another track. The pad's Metal1 reaches an endcap towards
        the strap, because a strap as wide as the contact would leave it at a corner (M1.c1)."""
        box = cell.gate_contact(index, y, **options)
        grow = endcap if to < y else 0, endcap if to > y else 0
        cell.metal(box[0] - endcap, box[1] - grow[0], box[2] + endcap, box[3] + grow[1])
        rise((box[0] + box[2]) // 2, y, to)
        return box[0] - endcap, box[2] + endcap

    # Columns by device
    column = {name: index for index, item in enumerate(columns) if isinstance(item, Gate)
              for name in (item.n, item.p) if name}
    s_inv, ci_inv, t1, t2, t3 = (column[name] for name in ("MN9", "MN6", "MN7", "MN8", "MN10"))
    reader, co_inv, a_inv, xor_b, xor_a = (column[name] for name in ("MN4", "MN12", "MN0", "MN3", "MN2"))
    restore_b, restore_a, b_inv = (column[name] for name in ("MN13", "MN5", "MN1"))
    pull_b, pull_a = column["MN14"], column["MN11"]

    # SUPPLIES
    for index in (s_inv + 1, reader + 1):
        cell.supply(index, "n")
        cell.supply(index, "p")
    cell.supply(a_inv - 1, "p")
    cell.supply(a_inv + 1, "n")
    cell.supply(restore_b + 1, "p")
    cell.supply(restore_a + 1, "n")
    cell.supply(pull_a + 1, "n")

    # OUTPUTS
    cell.output(0, "S")

    # MUX GATES
    # X joins the NMOS pieces of the first and third columns and the PMOS piece of the second in a
    # poly line at Y2, which runs on into the reader's column. XN takes the other three pieces
    # through pads on Y1 and Y3.
    line_bottom, line_top = Y2 - poly_half, Y2 + poly_half
    for index, piece in ((t1, "n"), (t2, "p"), (t3, "n")):
        gate = columns[index]
        if piece == "n":
            bottom = cell.device_extent("n", gate.widths["n"])[1]
            cell.box("GatPoly", gate.x0, bottom, gate.x1, line_top)
        else:
            top = cell.device_extent("p", gate.widths["p"])[0]
            cell.box("GatPoly", gate.x0, line_bottom, gate.x1, top)
    cell.box("GatPoly", columns[t1].x0, line_bottom, columns[reader].x1, line_top)

    # XN, from the reader's slot along Y0 and Y3 to the pads; the pad on Y1 steps down to Y0
    pad_rise(t2, Y1, Y0, piece="n")
    xn_high = [pad(t1, Y3, piece="p"), pad(t3, Y3, piece="p")]
    run(Y0, x_of(t2) - half, x_of(reader - 1))
    run(Y3, xn_high[0][0], x_of(reader - 1))
    wall(reader - 1, Y0, Y3)

    # SN
    wall(t1 + 1, Y2)
    sn = cell.gate_contact(s_inv, Y2, x=columns[s_inv].middle + nm(OUTPUT_JOG))
    cell.metal(sn[0], sn[1] - endcap, sn[2], sn[3] + endcap)
    run(Y2, sn[0], x_of(t1 + 1))

    # CI
    ci_wall = wall(t1 - 1, Y1)
    ci_pad = pad(ci_inv, Y1, x=columns[ci_inv].middle + nm(CI_JOG))
    ci_track = (ci_pad[0], Y1 - half, x_of(t1 - 1), Y1 + half)

    # CIN
    wall(ci_inv + 1, Y4)
    wall(t2 + 1, Y4)
    run(Y4, x_of(ci_inv + 1), x_of(t2 + 1))

    # CON
    # The mux's slot reaches the CO inverter on Y2, which rises between the XN and CO links to a Via1
    # on Y4 and a Metal2 riser up to the band over the XOR strip. The band drops onto the pull-up's
    # PMOS slot and the pull-down's NMOS slot.
    con = t3 + 1
    wall(con, Y2)
    con_pad = pad(co_inv, Y2)
    run(Y2, x_of(con), con_pad[1])
    riser = (x_of(reader - 1) + x_of(co_inv + 1)) // 2
    rise(riser, Y2, Y4)
    band_bottom, band_top = (nm(value) for value in CON_BAND)
    foot = cell.via1(riser, Y4, along=True)
    cell.box("Metal2", foot[0], foot[1], foot[2], band_top)
    up = b_inv + 1
    cell.via1(x_of(up), p_via(up))
    down = pull_b - 1
    foot = cell.via1(x_of(down), n_via(down))
    cell.box("Metal2", foot[0], foot[1], foot[2], band_top)
    cell.box("Metal2", riser - (foot[2] - foot[0]) // 2, band_bottom, foot[2], band_top)

    # X
    # The reader's pad on Y1 steps down to Y0 over the reader's VSS/VDD slot, and Y0 runs past the
    # link of the XOR's PMOS slot to a strap down to its NMOS slot
    x_pad = pad(reader, Y1)
    x_turn = x_of(reader + 1)
    run(Y1, x_pad[0], x_turn)
    rise(x_turn, Y1, Y0)
    run(Y0, x_turn, x_of(xor_a + 1))
    cell.strap(cell.slot_contacts(xor_a + 1, "n", "low", 1)[0], (Y0 - half, Y0 + half))
    cell.link(x_of(xor_b + 1), Y0, p_low(xor_b + 1), along=(Y0,))

    # AN
    # The inverter's NMOS slot rises to Y1, which runs to its PMOS slot and the XOR's gate
    an_n, an_p = a_inv - 1, a_inv + 1
    cell.link(x_of(an_n), n_via(an_n), Y1, along=(Y1,))
    cell.link(x_of(an_p), Y1, p_low(an_p), along=(Y1,))
    run(Y1, x_of(an_n), pad(xor_a, Y1)[1])

    # BN
    bn_pad = pad(xor_b, Y2)
    bn_p = xor_a + 1
    run(Y2, bn_pad[0], x_of(b_inv + 1))
    cell.link(x_of(bn_p), Y2, p_low(bn_p), along=(Y2,))
    cell.link(x_of(b_inv + 1), n_via(b_inv + 1), Y2, along=(Y2,))

    # CO
    co = co_inv + 1
    co_high = p_low(co)
    co_wall = cell.link(x_of(co), n_via(co), co_high, Y3, along=(Y3,))
    width = nm(P_LOW_PAD[0]) // 2
    cell.metal(x_of(co) - width, Y3, x_of(co) + width, co_high)
    run(Y3, x_of(co), nm(CO_LANDING[0]))

    # A
    # The inverter's pad on Y2 rises to Y3, which runs over the restore's A gate to the pull-down's,
    # whose pad on Y1 rises to it
    a_pad = pad_rise(a_inv, Y2, Y3)
    a_end = pad_rise(pull_a, nm(A_PULL_PAD), Y3)
    pad(restore_a, Y3, grow="right")
    run(Y3, a_pad[0], max(a_end[1], nm(A_LANDING[2])))

    # B
    b_first = pad(restore_b, Y1)
    b_last = pad(b_inv, Y1)
    run(Y1, b_first[0], b_last[1])
    gate = columns[pull_b]
    bridge_bottom, bridge_top = nm(B_BRIDGE[0]), nm(B_BRIDGE[1])
    n_top = cell.device_extent("n", gate.widths["n"])[1]
    cell.box("GatPoly", gate.x0, n_top, gate.x1, bridge_top)
    cell.box("GatPoly", columns[b_inv].x0, bridge_bottom, gate.x1, bridge_top)

    # PINS
    def pin(net, box, track=None):
        cell.pin(net, tuple(nm(value) for value in box))
        if track is not None:
            cell.box("Metal1", *track)
            cell.box("Metal1_pin", *track)

    pin("CI", CI_LANDING, ci_track)
    pin("A", A_LANDING)
    pin("B", B_LANDING)
    pin("CO", CO_LANDING)

    # The Metal1 of CI and CO lies between the muxes' Metal2 links, where no Via1 of a router fits, so
    # each pin's own link is a port shape too
    cell.metal2_pin("CI", ci_wall)
    cell.metal2_pin("CO", co_wall)

    cell.check_nets()
    return cell


def main(argv=None):
    return generator_main(NAME, build, HERE / f"{NAME}.cdl", argv)


if __name__ == "__main__":
    sys.exit(main())
