============
Layout rules
============

Row template
============

UCAN cells are placed in the same rows as sg13g2_stdcell, so they must share
its row template. We measure the template from four kit cells
(sg13g2_inv_1, sg13g2_nand2_1, sg13g2_a21oi_1 and sg13g2_xor2_1) in the kit's
GDS and cell LEF, and take the pin grid from the kit's tech LEF. The script
stops with an error if the four cells disagree on any value, or if a cell, a
layer or a feature is missing.

The row is one CoreSite high. A Metal1 rail is centred on each row edge, VSS
at the bottom and VDD at the top. Under each rail a full-width Activ strip
carries the tie contacts. The VSS tie is p+ and sits in a full-width pSD box,
and the VDD tie is n+ in the NWell, which also holds the PMOS pSD box. Both
pSD boxes and the NWell reach past the cell's sides by a fixed overhang, so
abutted cells form continuous implant and well strips.

All lengths are in um, with y measured from the cell origin.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Feature
     - Value
   * - Site
     - CoreSite, 0.48 wide
   * - Row height
     - 3.78
   * - Cell boundary
     - prBoundary (189/4)
   * - Rail width (Metal1)
     - 0.44
   * - Rail centres, VSS and VDD
     - 0.0 and 3.78
   * - VSS tie Activ, y
     - -0.15 to 0.15
   * - VDD tie Activ, y
     - 3.63 to 3.93
   * - Tie contact size and pitch
     - 0.16 on 0.48
   * - Left edge of the first tie contact, x
     - 0.16
   * - VSS tie contacts, y
     - -0.08 to 0.08
   * - VDD tie contacts, y
     - 3.70 to 3.86
   * - pSD over the VSS tie, y
     - -0.18 to 0.18
   * - pSD over the PMOS, y
     - 1.76 to 3.60
   * - pSD overhang past each side
     - 0.07
   * - NWell, y
     - 1.75 to 4.17
   * - NWell overhang past each side
     - 0.24
   * - Pin grid, x (Metal2 pitch) and y (Metal1 pitch)
     - 0.48 and 0.42, offsets 0.0

Tie contacts sit on the grid given by the first left edge and the pitch, but
not every slot is filled. The VDD tie of sg13g2_a21oi_1 holds a single contact
at x 2.08, so the first edge and the pitch are taken over both tie rows of a
cell. Kit cells also hold some Cont boxes twice, and the duplicates are
counted once.

The values were measured with::

   python3 tech/measure_template.py --out tech/row_template.toml

The script prints the same values as a table. The layout code reads
tech/row_template.toml and nothing else for these values. The file is only
ever rewritten by the script, and ``make check`` fails when it differs from a
fresh measurement of the kit.

Rule table
==========

tech/sg13g2_rules.toml holds the kit's layer numbers and every design-rule
value that the generator uses, each under the kit's rule name (Gat.a, Cnt.f,
M1.b and so on) with the section of the SG13G2 Layout Rules (Rev. 0.4) that
gives it. The layout code asks for a rule by name and stops if it is missing.
tests/test_rules.py reads the text of the kit's layout rules document with
pypdf in layout mode and compares every value and layer number with it. The
one layer that the document does not list is prBoundary's boundary purpose
(189/4), which is taken from the kit's cells.

Device rows
===========

A cell is described as one sequence of diffusion slots and poly columns that
both rows share, NMOS below and PMOS above. Every device of the CDL must sit
in exactly one column, between the two slots that carry its drain and source,
and both devices of a column must have the same gate, so the poly runs
straight from row to row. Where no single order shares all diffusion, a break
ends one strip and starts the next. Each strip begins and ends with a
contacted slot, and the strips are Act.b apart. The generator derives every x
from the rules:

.. list-table::
   :header-rows: 1

   * - Span
     - Length
     - Rules
   * - End slot, contacted
     - 0.34
     - Cnt.c + Cnt.a + Cnt.f
   * - Inner slot, contacted
     - 0.38
     - Cnt.f + Cnt.a + Cnt.f
   * - Inner slot, no contact
     - 0.18
     - Gat.b
   * - Gate
     - L from the CDL
     - at least Gat.a
   * - Break between strips
     - 0.21
     - Act.b

Each row is aligned to one of its limits, and its devices share that edge.
ucan_maj3_1 aligns both rows low. ucan_fa_1 and ucan_ha_1 align the PMOS row
high, which opens the channel between the rows. The limits come from the
template and the rules:

.. list-table::
   :header-rows: 1

   * - Row
     - Lowest Activ edge
     - Highest Activ edge
     - Set by
   * - NMOS
     - 0.48
     - 1.44
     - pSD.j from the tie's pSD; NW.d
   * - PMOS
     - 2.06
     - 3.30
     - NW.c and pSD.i; pSD.i under the top of the PMOS pSD

A device narrower than Act.a (0.15 um), longer or wider than its row allows,
off the 0.005 um grid, or placed between slots that are not its drain and
source, stops the generator with a message and no output.

Where two devices of different width share a slot, the Activ steps at the
slot's middle, or Act.c (0.23) past the wider gate where the middle is closer
than that. The step must stay Gat.d clear of the narrower gate's poly, so a
slot between such devices is at least 0.30 wide, and an uncontacted slot
(0.18) cannot hold a step.

A column may hold one device only. Its poly then stops Gat.c past the
device, and the other row ends Cnt.c past the centred contact of the slot on
each side.

A device narrower than a contact with its enclosure (0.30) cannot hold the
contacts of its slots. Where the device on the other side is wider, that
device's Activ runs on Cnt.c past the contact and stops Gat.d short of the
narrow gate. Where both devices are narrower, the slot takes Activ of its own
around the contact, 0.30 by 0.30 at the row's edge, Gat.d clear of both
gates. Either way the slot must be 0.06 wider than the minimum, and the
generator names the gate that comes too close when it is not.

Channel tracks
==============

With the NMOS row low and the PMOS row high, ucan_fa_1 and ucan_ha_1 route in
five Metal1 tracks between the rows and a band over the PMOS row. Each is
0.16 high and 0.18 from the next:

.. list-table::
   :header-rows: 1

   * - Track
     - y
     - Placed by
   * - t1
     - 0.89 to 1.05
     - M1.b over the VSS contacts (0.55 to 0.71)
   * - t2
     - 1.23 to 1.39
     - M1.b over t1
   * - t3
     - 1.57 to 1.73
     - M1.b over t2
   * - t4
     - 1.94 to 2.10
     - raised from 1.91 to cover the grid row at 2.10
   * - t5
     - 2.28 to 2.44
     - M1.b over t4
   * - band
     - 2.73 to 2.89
     - M1.b under the VDD contacts (3.07 to 3.23)

t1 joins NMOS diffusion nets through contacts at the NMOS row's top edge, and
passes over VSS slots, whose contacts sit at the outer edge. The band joins
PMOS diffusion nets and passes over VDD slots in the same way. A gate contact
keeps Cnt.e (0.14) from its devices, so a gate contacted on t2 has NMOS of at
most 0.61 um and one contacted on t5 PMOS of at most 0.72 um. An input pin
runs along its track from its first gate to its last, so each covers a grid
row: 1.26 on t2, 1.68 on t3 and 2.10 on t4.

A poly pad (0.30) is wider than the gate (0.13), so a gate beside an
uncontacted slot takes a pad flush with its own far edge, which grows away
from the neighbour. Where a pad is moved, its neighbour's pad moves too or
sits two tracks away.

Via1 landings on input pins
---------------------------

An input pin that runs along t2 or t3 is 0.16 high with a neighbour 0.18
above and below, so no Via1 landing fits on it. Via1 (0.19) needs 0.01 of
Metal1 on two sides and 0.05 on the other two, so its landing is at least
0.21 by 0.29, and growing the pin to 0.21 leaves 0.155 to each neighbour
against M1.b (0.18). The ihp-sg13g2 platform of ORFS puts Metal2 tracks on a
0.42 pitch from x = 0, so whether such a pin can be reached at all depended
on where the cell was placed.

``make neuron16`` at commit b108097 stopped in global routing with no access
point for A of ucan_fa_1 in 5 of its 11 instances. In a probe run outside the
project, a hand-edited LEF gave A a landing in the gap of t1, and B then had
no access point in 7 instances of ucan_fa_1 and 3 of ucan_ha_1.

Each input pin of ucan_fa_1 and ucan_ha_1 now carries a landing of Metal1
(``Cell.landing``), part of the pin, in a gap of the tracks beside it and
M1.b from everything else. The generator refuses a landing smaller than
0.21 by 0.29.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - landing (x0 y0 x1 y1)
     - where
   * - ucan_fa_1
     - A
     - 3.64 0.89 4.04 1.23
     - below t2, in the gap of t1
   * - ucan_fa_1
     - B
     - 1.02 1.73 1.83 2.10
     - above t3, left of CI's start on t4
   * - ucan_fa_1
     - CI
     - 5.94 2.10 6.66 2.55
     - above t4, past the end of t5
   * - ucan_ha_1
     - A
     - 2.60 1.94 2.96 2.44
     - above t4, between the pieces of t5
   * - ucan_ha_1
     - B
     - 3.97 1.23 4.37 1.73
     - below t3, in the empty t2

ucan_maj3_1's pins were reached in every run and are unchanged. With the
landings, a run outside the project on the same netlist routed neuron16 to
the end with no pin-access error.

ucan_fa_1
---------

We widened the carry stage of ucan_fa_1 (NMOS 0.61 um, PMOS 1.00 um) and
MP6 to MP8 (1.00 um), so that S is no slower than its kit composition. The
widths stop at the limits of the channel tracks. A gate contacted on t2 (A)
allows NMOS of 0.61 um, one on t4 (CI) allows PMOS of 1.06 um, and MP9, whose
CON gate is contacted on t5, stays at 0.72 um.

Two details keep the wider rows clear of the tracks:

- A contact that joins an NMOS slot to t1 sits at the top edge of the slot
  up to a device of 0.59 um. Over a wider device it stays at that height,
  so that its Metal1 endcap ends inside t1 and keeps M1.b from the A pin on
  t2.
- MP8 is wider than MP9, so the Activ steps Act.c past MP8's gate. The CON
  contact on t5 sits 0.005 um right of MP9's centre to keep Cnt.e from that
  step. It moves no further, because the end of t5 is exactly M1.b from the
  CI landing.

The generator checks a gate contact against the devices of its own column
only. Both faults above were found by signoff's DRC, not by the generator.

ucan_ha_1
---------

ucan_ha_1 uses the circuits of sg13g2_xor2_1 and sg13g2_and2_1: a NOR2 into
an AOI21 for S, and a NAND2 and an inverter for CO. The AOI21's PMOS takes A
or B from VDD before NR, as the kit's does, because an NR device next to VDD
leaves the inner node discharged when A and B are both low. The cell is 11
sites wide and is drawn in two strips:

- the CO inverter, the NOR2's parallel NMOS under the NAND2's parallel PMOS,
  and the AOI21's NMOS stack under the NOR2's PMOS stack, whose inner slot
  needs no contact,
- the NAND2's NMOS stack under the AOI21's A and B PMOS, then the AOI21's NR
  pair, with S in both rows of its end slot.

The CN and NR columns hold NMOS of 0.74 um and PMOS of 1.24 um, so their gate
contacts must sit between 1.44 and 1.84, at the height of t3. They therefore
stand at the two ends of the cell, outside the input pins. B runs on t3 and A
on t4.

.. list-table::
   :header-rows: 1

   * - net
     - wiring
   * - CN
     - PMOS slot on t5 to a riser left of the NAND2, which carries the
       inverter's gate contact; NMOS slot to the PMOS contact in Metal2
   * - NR
     - NMOS slot on t1 to a Metal2 link up to the band, past the VDD slot,
       then along the band over its PMOS slot to a riser at the right end,
       which carries the AOI21's NR gate contact
   * - S
     - the stack's slot along t1 to the output strap
   * - p1
     - both PMOS slots on t5, the right one's contact at the left of its
       slot, so that the NR riser passes M1.b from it and from the S strap

A search found no order with a single break that Metal1 alone can wire. In
this order, CN's NMOS slot opens the second strip, right of the slot where S
leaves the first, so S must pass it to the right while CN must reach its
gate and its PMOS slot on the left. The cell therefore uses Metal2, as the
architecture allows for a cell that cannot be routed in Metal1, and the LEF
carries all of it as an OBS:

- CN leaves a low NMOS contact through a Via1 and runs along the bottom of
  the cell, under S and NR, to the NAND2's PMOS contact. The Via1 sits low in
  a strip of Metal1 (0.43 by 0.215) that ends M1.b under t1.
- NR rises from t1 to the band past the VDD slot, so that its long run lies
  along the band, where no input pin neighbours it.

A Via1 along the band overhangs it by 0.025 and would come closer than M1.b
to a VDD contact, so the NR link stands 0.11 clear of the VDD strap. Both
landings keep away from the Metal2 and use different Metal2 columns.

NR crosses the cell in this order. Along t2, its coupling to B and to S
made S 11 % slower at the typical corner than along the band, so t2 stays
empty. The NOR2's NMOS are 0.80 um (0.64 um in the 12-site cell) to pay for
the longer NR. The other widths are those of the 12-site cell.

Both output straps miss the grid columns, because the rows fill the cell, so
each takes an arm on the grid row at 0.84.

ucan_fa14_1
-----------

ucan_fa14_1 is 22 sites wide and drawn in five strips, with four breaks
between them:

.. list-table::
   :header-rows: 1

   * - strip
     - columns, left to right
   * - S and CI inverters
     - MN9/MP8, MN6/MP5
   * - muxes
     - MN7/MP6, MN8/MP7, MN10/MP9, each split
   * - reader and CO inverter
     - MN4/MP4, MN12/MP11
   * - XOR core
     - MN0/MP0 (A inverter), MN3/MP3, MN2/MP2, MN13/MP1, MN5/MP10, MN1/MP12
   * - carry pull-down
     - MN14, MN11

Each mux column is split: its NMOS and PMOS belong to one transmission gate
and take X and XN, on two poly pieces. In the XOR core the restore (MN13 from
X, MN5 to VSS) lies under the B inverter's PMOS (MP1) and the carry pull-up's
A device (MP10), and the B inverter's NMOS (MN1) under the pull-up's B device
(MP12), so three columns alternate B, A and B in both rows. The restore's stack
node nr and the pull-up's cp take no contact. The pull-up ends on a PMOS slot
of CON above the BN slot of MN1, and the pull-down's NMOS strip, with no PMOS
above it, starts on a CON slot after the break.

The channel holds five tracks at 1.14, 1.54, 1.935, 2.33 and 2.695 um. Gate
contacts stand on 1.54 or 1.935 um, which keeps Cnt.e from NMOS up to 0.84 um
and PMOS up to 1.12 um, or on 2.33 um over the 0.64 um pull-up PMOS. X joins
its three mux pieces in a poly line at 1.935 um that runs on into the reader's
column, Gat.b from the XN pads at 1.54 and 2.33 um. XN's two runs, on 1.14
and 2.33 um, meet in the reader's XN slot. The reader's X pad steps down to
1.14 um, which runs to the XOR, and the XOR's PMOS slots take their contacts
2.75 um high where the Activ allows, which shortens their Metal2 links.

A runs on 2.33 um from its inverter's pad over the XOR core to the pull-up's
A pad, pushed right clear of MP1's Activ step, and to the pull-down's A pad,
which stands at 1.78 um, Gat.b above the poly bridge beside it. B runs on
1.54 um between the pads of the restore's and the B inverter's columns, and
the pull-down's B gate is bridged in poly to the B inverter's gate over the
BN slot and the break, 1.30 to 1.43 um high, Gat.d above the inverter's NMOS
Activ. BN reaches its NMOS slot through a Metal2 link from 1.935 um, because
a Metal1 strap would pass B's pad closer than M1.b.

CON leaves the mux's end slot on 1.935 um to the CO inverter, and rises in
Metal1 between the XN and CO links to a Via1 on 2.695 um, where a Metal2
riser climbs to a band 3.105 to 3.305 um high. The band crosses the XOR core
above the links that stop at its low PMOS Via1s and drops onto the pull-up's
PMOS slot and the pull-down's NMOS slot. Those Via1s stay at 2.75 um where a
narrow pass PMOS pushes its contact higher, with Metal1 between the two.
CO's PMOS contact is taken low at 2.75 um so that its link stops Mn.b under
the band, and the Metal1 between CO's track and that contact is filled to
keep M1.b. The break before the reader is 0.44 um wider than Act.b, which
keeps XN's link 0.75 um from CON's. In signoff extract of the drawing without
and with the wider break, CON's coupling to XN went from 0.94 to 0.71 fF.

CO leaves its slot inside the cell, so its two rows join in Metal2 and the pin
lies on the track at 2.33 um. Each pin covers a point of the routing grid
where Metal2 is free above or below it:

.. list-table::
   :header-rows: 1

   * - pin
     - landing (x0 y0 x1 y1)
     - grid point
   * - CI
     - 0.90 1.22 1.50 1.52
     - 0.96 1.26
   * - CO
     - 5.54 2.09 5.83 2.41
     - 5.76 2.10
   * - A
     - 9.895 2.25 10.185 2.53
     - 10.08 2.52
   * - B
     - 7.975 1.24 8.265 1.62
     - 8.16 1.26

S is the strap of the left end slot.

The grid points of CI and CO lie between Metal2 links 0.31 um apart, where a
router's Via1 cover cannot keep Mn.b to both. neuron16 failed in global
routing with no access point for CO in four instances and for CI in two, at
placements where the router's Metal2 tracks (0.42 um pitch) missed the narrow
gaps. Each of the two pins therefore also carries its own Metal2 link (CI at
1.80 um, 0.485 to 3.305 um high, and CO at 5.30 um, 0.485 to 2.895 um high) as
a Metal2 pin shape with a Metal2 label, which the LEF writes into the pin's port and leaves out of the
OBS. A router then reaches CI and CO on Metal2 or through Via2.

The generator reads every width from the CDL. Where MN5 and MN13 differ, the
stack node widens by 0.12 um to hold the Activ step. Where MP2 or MP3 is
narrower than 0.30 um, the three PMOS slots around them widen by 0.06 um each
(Device rows). The cell then takes 23 sites.

Most of its nets join the two rows, or cross the channel, in Metal2, which
the LEF carries as an OBS. The architecture allows this for a cell that
cannot be routed in Metal1 (UCAN architecture, Layout generation). Each Metal2
link runs straight up through Via1s, 0.20 um wide, and grows to Mn.d
(0.144 um2) where it is short. A Via1 on a horizontal
track has its Metal1 endcaps along the track (0.29 by 0.21 um), so a track
with a Via1 needs 0.365 um to the next track, and 0.39 um where both carry
one. A Via1 on a slot contact sits in Metal1 of 0.26 by 0.36 um, or 0.29 by
0.32 um at the XOR's low PMOS contacts, for M1.d.
