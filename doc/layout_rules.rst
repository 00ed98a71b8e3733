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
straight from row to row. The generator derives every x from the rules:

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

Devices of a row share their bottom edge. The row limits come from the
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
     - 3.38
     - NW.c and pSD.i; Gat.d and Gat.c below the VDD tie

A device narrower than Act.a (0.15 um), longer or wider than its row allows,
off the 0.005 um grid, or placed between slots that are not its drain and
source, stops the generator with a message and no output.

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
