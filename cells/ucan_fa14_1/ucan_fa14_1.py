#!/usr/bin/env python3
"""Layout generator of ucan_fa14_1; device sizes come from ucan_fa14_1.cdl."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from ucan.layout import Break, Cell, Gate, Slot, generator_main, nm, read_subckt  # noqa: E402

NAME = "ucan_fa14_1"
SITES = 20
ACTIV_LEFT = 0.20  # the S strap then reaches grid column 0.48

# Four strips: the S and CI inverters, the two muxes, the XOR core with its reader, keeper and
# A inverter, and the B and CO inverters. Each mux column is split: its NMOS and PMOS belong to
# one transmission gate and take X and XN, so every mux slot holds one net in both rows. The
# keeper has no PMOS and the reader's second PMOS no NMOS, and the other row breaks beside them.
COLUMNS = [
    Slot("S", "S"),
    Gate("MN9", "MP8"),
    Slot("VSS", "VDD", extra=0.07),  # room for the SN pad, jogged clear of the S strap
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
    Gate("MN11", "MP10", split=True),
    Slot("AN", "AN"),
    Break(),
    Slot("VSS", "VDD", contact_n=False),
    Gate(None, "MP12"),
    Slot("XN", "XN"),
    Gate("MN4", "MP4"),
    Slot("VSS", "VDD", extra=0.06),  # the keeper's contact sits in the reader's Activ
    Gate("MN5", None),
    Slot("X", "BN", extra=0.06),  # and here in MN2's
    Gate("MN2", "MP2"),
    Slot("n0", "X", contact_n=False),
    Gate("MN3", "MP3"),
    Slot("VSS", "AN"),
    Gate("MN0", "MP0"),
    Slot("AN", "VDD"),
    Break(),
    Slot("BN", "BN"),
    Gate("MN1", "MP1"),
    Slot("VSS", "VDD", extra=0.07),  # room for the CON pad, jogged clear of the CO strap
    Gate("MN12", "MP11"),
    Slot("CO", "CO"),
]

# Channel tracks (centres, um). The mux's XN poly line runs at the height of YM, Gat.b from the
# X pads on Y1 and Y3; the gate contacts of the 1.12 um PMOS columns reach only Y1 to Y3. BN
# runs a little above YM so that the A pin's landing below it reaches the grid row at 1.26 um.
Y1, YM, YB, Y3, Y4, Y5 = (nm(value) for value in (1.12, 1.515, 1.525, 1.91, 2.325, 2.69))

# Sideways jogs of gate pads (um): the inverter pads clear the output straps, the CI pad the S
# pad's corner, and the keeper pad BN's Via1 on one side and the reader's pads on the other
OUTPUT_JOG = 0.185
CI_JOG = 0.06
READER_JOG = 0.08
KEEPER_JOG = 0.175
XN_PAD = 0.48  # centre of the XN poly line's contact, right of the last mux column

# SN and CON run on past their Via1s on Y3 to reach M1.d (um); CON's from left of its column
SN_RUN_END = 1.25
CON_RUN = 0.915
CO_ARM = 2.94  # the CO strap misses the grid columns, so an arm reaches one on this row

# Metal1 around a Via1 on a slot contact, to reach M1.d (um)
CONTACT_PAD = (0.26, 0.36)


def build(cdl_path=HERE / f"{NAME}.cdl"):
    cell = Cell(NAME, read_subckt(cdl_path, NAME), SITES, align={"p": "high"})
    cell.draw_template()
    columns = cell.place(COLUMNS, nm(ACTIV_LEFT))
    cell.draw_rows()
    r = cell.r
    half, endcap = r("Cnt.a") // 2, r("M1.c1")
    poly_half = r("Gat.a") // 2

    def run(y, x0, x1):
        cell.metal(min(x0, x1), y - half, max(x0, x1), y + half)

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
        return y

    def n_via(index):
        return landing(index, n_contact(index))

    def p_via(index):
        # Raised so that it clears a Via1 on Y5 by M1.b
        return landing(index, p_contact(index), lift=nm(0.01))

    def wall(index, track):
        """Both rows of a slot joined in Metal2, with a Via1 on the net's track."""
        cell.link(x_of(index), n_via(index), p_via(index), track, along=(track,))

    def pad(index, y, **options):
        box = cell.gate_contact(index, y, **options)
        return box[0] - endcap, box[2] + endcap

    # Columns by device, and the slots beside them
    column = {name: index for index, item in enumerate(columns) if isinstance(item, Gate)
              for name in (item.n, item.p) if name}
    s_inv, ci_inv, t1, t2, t3, t4 = (column[name] for name in ("MN9", "MN6", "MN7", "MN8", "MN10", "MN11"))
    reader_b, reader, xor_a, xor_b = (column[name] for name in ("MP12", "MN4", "MN2", "MN3"))
    a_inv, b_inv, co_inv = (column[name] for name in ("MN0", "MN1", "MN12"))

    # SUPPLIES
    for index in (s_inv + 1, reader + 1, b_inv + 1):
        cell.supply(index, "n")
        cell.supply(index, "p")
    cell.supply(reader_b - 1, "p")
    cell.supply(xor_b + 1, "n")
    cell.supply(a_inv + 1, "p")

    # OUTPUTS
    cell.output(0, "S")
    cell.output(len(columns) - 1, "CO", arm=nm(CO_ARM))

    # MUX GATES
    # X reaches the NMOS pieces of the first and third columns on Y1 and the PMOS pieces of the
    # second and fourth on Y3; XN joins the other four pieces in a poly line at YM and leaves
    # through a contact right of the last column.
    x_low = [pad(t1, Y1, piece="n"), pad(t3, Y1, piece="n")]
    x_high = [pad(t2, Y3, piece="p"), pad(t4, Y3, piece="p")]
    line_bottom, line_top = YM - poly_half, YM + poly_half
    for index, piece in ((t1, "p"), (t2, "n"), (t3, "p"), (t4, "n")):
        gate = columns[index]
        if piece == "n":
            bottom = cell.device_extent("n", gate.widths["n"])[1]
            cell.box("GatPoly", gate.x0, bottom, gate.x1, line_top)
        else:
            top = cell.device_extent("p", gate.widths["p"])[0]
            cell.box("GatPoly", gate.x0, line_bottom, gate.x1, top)
    xn_x = columns[t4].middle + nm(XN_PAD)
    cell.box("GatPoly", columns[t1].x0, line_bottom, xn_x, line_top)
    xn_pad = cell.poly_contact(xn_x, YM)

    # X, whose two reader pads on Y3 are bridged in poly across the XN slot
    pad(reader_b, Y3)
    pad_half = half + r("Cnt.d")
    reader_x = columns[reader].middle - nm(READER_JOG)
    pad(reader, Y1, x=reader_x)
    reader_high = pad(reader, Y3, x=reader_x)
    cell.box("GatPoly", columns[reader_b].middle, Y3 - pad_half, reader_x, Y3 + pad_half)
    run(Y1, x_low[0][0], x_of(xor_a + 1))
    cell.strap(cell.slot_contacts(xor_a - 1, "n", "low", 1)[0], (Y1 - half, Y1 + half))
    cell.link(x_of(xor_a + 1), p_via(xor_a + 1), Y1, along=(Y1,))
    run(Y3, x_high[0][0], reader_high[1])

    # XN, on to the keeper's gate
    wall(reader - 1, YM)
    keeper = column["MN5"]
    keeper_pad = pad(keeper, YM, x=columns[keeper].middle - nm(KEEPER_JOG))
    run(YM, xn_pad[0] - endcap, keeper_pad[1])

    # SN
    wall(t1 + 1, Y4)
    run(Y4, x_of(t1 + 1), x_of(s_inv + 1))
    cell.link(x_of(s_inv + 1), Y3, Y4, along=(Y3, Y4))
    sn_pad = pad(s_inv, Y3, x=columns[s_inv].middle + nm(OUTPUT_JOG))
    run(Y3, sn_pad[0], nm(SN_RUN_END))

    # CI
    wall(t1 - 1, YM)
    ci_pad = pad(ci_inv, YM, x=columns[ci_inv].middle + nm(CI_JOG))
    ci_track = (ci_pad[0], YM - half, x_of(t1 - 1), YM + half)

    # CIN
    wall(ci_inv + 1, Y5)
    wall(t2 + 1, Y5)
    run(Y5, x_of(ci_inv + 1), x_of(t2 + 1))

    # CON
    wall(t3 + 1, Y5)
    run(Y5, x_of(t3 + 1), x_of(co_inv - 1))
    cell.link(x_of(co_inv - 1), Y3, Y5, along=(Y3, Y5))
    con_pad = pad(co_inv, Y3, x=columns[co_inv].middle - nm(OUTPUT_JOG))
    run(Y3, columns[co_inv].middle - nm(CON_RUN), con_pad[1])

    # AN
    wall(t4 + 1, Y4)
    run(Y4, x_of(t4 + 1), x_of(xor_b + 1))
    cell.link(x_of(xor_b + 1), p_via(xor_b + 1), Y4, Y3, along=(Y4, Y3))
    cell.link(x_of(a_inv + 1), n_via(a_inv + 1), Y3, along=(Y3,))
    an_pad = pad(xor_a, Y3)
    run(Y3, an_pad[0], x_of(a_inv + 1))

    # BN
    cell.link(x_of(xor_a - 1), p_via(xor_a - 1), YB, along=(YB,))
    pad(xor_b, YB)
    run(YB, x_of(xor_a - 1), x_of(b_inv - 1))
    wall(b_inv - 1, YB)

    # INPUTS
    # Each pin is its gate's pad on a track, with a Via1 landing that reaches a grid row
    def input_pin(net, index, track, landing):
        middle = columns[index].middle
        x0, y0, x1, y1 = landing
        cell.pin(net, (middle + nm(x0), nm(y0), middle + nm(x1), nm(y1)))
        cell.box("Metal1", *track)
        cell.box("Metal1_pin", *track)

    a_pad = pad(a_inv, Y1)
    b_pad = pad(b_inv, Y1)
    input_pin("A", a_inv, (a_pad[0], Y1 - half, a_pad[1], Y1 + half), A_LANDING)
    input_pin("B", b_inv, (b_pad[0], Y1 - half, b_pad[1], Y1 + half), B_LANDING)
    input_pin("CI", ci_inv, ci_track, CI_LANDING)

    cell.check_nets()
    return cell


# Via1 landings of the inputs (x from the gate column's middle, y; um), each reaching the grid
# row at 1.26 um
A_LANDING = (-0.435, 1.04, 0.085, 1.265)
B_LANDING = (0.035, 1.04, 0.365, 1.265)
CI_LANDING = (-0.285, 1.22, 0.315, 1.52)


def main(argv=None):
    return generator_main(NAME, build, HERE / f"{NAME}.cdl", argv)


if __name__ == "__main__":
    sys.exit(main())
