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
tests/test_rules.py converts the kit's layout rules document with pdftotext
and compares every value and layer number with it. The one layer that the
document does not list is prBoundary's boundary purpose (189/4), which is
taken from the kit's cells.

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

Input pins on channel tracks cannot be reached in ORFS
-------------------------------------------------------

An input pin that runs along t2 or t3 is 0.16 high with a neighbour 0.18
above and below, so no Via1 landing fits on it. Via1 (0.19) needs 0.01 of
Metal1 on two sides and 0.05 on the other two, so its landing is at least
0.21 by 0.29, and growing the pin to 0.21 leaves 0.155 to each neighbour
against M1.b (0.18). The router then has no access point. The ihp-sg13g2
platform of ORFS puts Metal2 tracks on a 0.42 pitch from x = 0, so where a
pin can be reached depends on where the cell is placed.

``make neuron16`` at commit b108097 stopped in global routing with no access
point for A of ucan_fa_1 in 5 of its 11 instances. In a probe run outside the
project, a hand-edited LEF gave A a 0.40 by 0.34 tab down into the gap in t1
(x 3.64 to 4.04). The flow then placed the block differently, and B had no
access point in 7 instances of ucan_fa_1 and 3 of ucan_ha_1. The input pins of
ucan_fa_1 and ucan_ha_1 need landings that every placement reaches, which
means a change to their channel routing. ucan_maj3_1's pins were reached in
both runs.

ucan_maj3_1
===========

The cell is a mirror carry stage, CN = !maj(A,B,C), and an output inverter
(NMOS 0.74 um, PMOS 1.12 um, the sizes of sg13g2_inv_1). The mirror stage uses
NMOS of 0.64 um and PMOS of 1.00 um. Both rows hold the same sequence, left to
right::

   X | inv | VSS | B | n1 | A | CN | C | n2 | A | VSS | B | n2

with VDD and p1, p2 in the PMOS row. The n1 slot carries no contact. The two
n2 pieces are joined by a Metal1 band along the top edge of the NMOS strip, and
p2 by a band along the bottom edge of the PMOS strip, while the supply
contacts sit at the outer edges under the rails. CN runs along the same inner
edges, leftwards from its slot, to a riser through the inverter's gate contact.
The channel between the rows then holds two Metal1 tracks: A joins its two
gates on the low track (y 1.23 to 1.49), and the pads of C and B sit on the
high track (y 1.67 to 1.93). The two B columns are joined in poly above the
PMOS strip, which is why the mirror PMOS is held to 1.00 um. Every pin covers
a point of the routing grid, and each pad is widened to Metal1's least area
(M1.d).

The cell is 8 sites wide (3.84 um). The devices and slots need 3.30 um of
Activ, of which 0.14 um is added beside the inverter to fit its gate contact.
Even without that addition, seven sites (3.36 um) would leave 0.20 um for both
Activ margins, where Act.b needs 0.21 um between abutted cells, so 8 sites is
the least for this circuit and this diffusion order.

ucan_fa_1
=========

The cell is the 24-device mirror adder, CON = !maj(A,B,CI) and
SN = !(A&B&CI | CON&(A|B|CI)), with an output inverter on each (NMOS 0.74 um,
PMOS 1.12 um). The mirror devices are NMOS 0.55 um, under the 0.61 um that a
gate contacted on t2 allows, and PMOS 0.72 um, the most that lets the sum
stage's CON gate take its contact on t5.

The NMOS network has four nets of odd degree (VSS, n2, CO and S), so no single
diffusion order covers it, and the cell takes two strips::

   CO | inv | VSS | A | n1 | B | CON | CI | n2 | A | VSS | B | n2
   || VSS | A | n5 | B | VSS | CI | n5 | CON | SN | B | n4 | CI | n3 | A | VSS | inv | S

with VDD and p1 to p5 in the PMOS row. n2 and n5 each sit in two slots and are
joined on t1, and p2 and p5 on the band. CON runs from its NMOS slot along t1
and from its PMOS slot down to t5, and both meet at a riser beside the CO
strap that carries the inverter's gate contact. t5 takes CON on to the sum
stage's CON gate. SN reaches a riser beside the S strap in the same way, on t1
and the band. A, B and CI run on t2, t3 and t4 from their first gate to their
last, between the two risers.

The cell is 17 sites wide (8.16 um). The devices, slots and break need
7.72 um of Activ, which with half of Act.b at each cell edge is more than 16
sites (7.68 um). The slots beside the inverters are 0.10 um wider, so that
each riser is M1.b from its output strap and from the A contact beside it,
and the slot between the last two gates of the series stack is 0.17 um wider,
so that the CI gate between two uncontacted slots has room for its pad. Each
output strap covers a grid column 0.02 um inside its edge (0.48 for CO, 7.68
for S).

ucan_ha_1
=========

The circuit was chosen by area at drive strength 1. Both outputs must come
from a stage no weaker than sg13g2_inv_1, and S must be of true polarity:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Devices
     - Drawn
   * - CN = NAND2(A,B), CO = !CN, SN = OAI21(A,B,CN), S = !SN
     - 14
     - 10 sites
   * - CO as above; S from an AOI21 on A, B and NOR2(A,B), as in sg13g2_xor2_1
     - 16
     - no
   * - the same with the AOI21 sized to drive strength 1
     - more than 16
     - no

The second circuit drives S through two 0.74 um NMOS in series, weaker than
sg13g2_inv_1. Sized to drive strength 1, the AOI21's series devices are twice
the inverter's width, 1.48 um NMOS and 2.24 um PMOS, wider than either row, so
each must be split into fingers. The first circuit has the fewest devices and
was drawn. The NAND2 and the OAI21 share no diffusion order, so the
cell takes two strips::

   CO | inv | VSS | A | n1 | B | CN  ||  n2 | A | SN | B | n2 | CN | VSS | inv | S

with VDD, CN, p1 and SN in the PMOS row. The OAI21's two n2 slots lie either
side of SN, so n2 is joined by a band along the bottom edge of the NMOS row,
under SN's contact on t1. SN's slot must then reach M1.b above that band, which
is why the OAI21's A and B NMOS are 0.64 um and contacted on t3 and t4. CN runs to
its riser beside the CO strap on t1 and t5 and on to the OAI21's CN gate on
t2. SN reaches its riser beside the S strap on t1 and t5.

The cell is 10 sites wide (4.80 um), with 4.42 um of Activ. The output straps
lie between grid columns, so each has an arm on the grid row at 2.94 that
reaches 0.05 um past the next column (0.48 for CO, 4.32 for S), beside the
VDD contact of the neighbouring slot.
