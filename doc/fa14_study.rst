=========================
ucan_fa14_1 keeper study
=========================

ucan_fa14_1 is the full adder of An Efficient LSI Implementation of the
Summation of Products in Convolution Operation for Binarized Neural Networks
(Section II.D, the 14-transistor adder), restored so that S and CO are true
polarity and full swing. This note chooses its circuit at L 0.13 um. The
chosen CDL is cells/ucan_fa14_1/ucan_fa14_1.cdl, and every candidate is kept
beside it in cells/ucan_fa14_1/candidates/.

The circuit
===========

Every candidate shares one core:

- A 4T XOR gives X = A^B, with a 0.84 um PMOS pass pair and a 0.42 um NMOS
  series pair. With A = B = 0 both PMOS pass a weak 0.
- A reader inverter (NMOS 0.30 um, PMOS 1.12 um) gives XN and feeds the half
  keeper on X.
- Transmission gates (0.42 um) form SN = X ? CI : CIN and
  CON = X ? CIN : AN, from in-cell inverses CIN and AN.
- Output inverters of sg13g2_inv_1 size (0.74 um and 1.12 um) drive S and CO.

A, B and CI all drive diffusion: A and B through the XOR, CI through the sum
mux. The candidates differ in the keeper and in whether A and B are buffered.

.. list-table::
   :header-rows: 1

   * - candidate
     - keeper
     - devices
     - total width (um)
   * - no_keeper
     - none
     - 22
     - 13.14
   * - one_keeper
     - one minimum NMOS (0.15 um) gated by XN
     - 23
     - 13.29
   * - stack4
     - four minimum NMOS in series, all gated by XN
     - 26
     - 13.74
   * - stack8
     - eight minimum NMOS in series
     - 30
     - 14.34
   * - conditional
     - three minimum NMOS in series, gated by XN, AN and BN (BN's inverter
       counted)
     - 27
     - 14.65
   * - buffered
     - one minimum NMOS; A and B reach the XOR through in-cell inverters
     - 25
     - 14.75
   * - buffered_keep2
     - two minimum NMOS in series; A and B buffered
     - 26
     - 14.90
   * - buffered_wide
     - one minimum NMOS; A and B buffered, with 1.12 um buffer PMOS and
       pass pair
     - 25
     - 15.87

ucan_fa_1, the static mirror adder, had 28 devices and 18.96 um at the time of
this study. Its carry stage and sum PMOS were widened later for speed, to
21.50 um (doc/layout_rules.rst, ucan_fa_1).

Method
======

Each candidate ran the weak bench (benches/weak.py) at the six corners. Every
diffusion-driving pin was driven by sg13g2_nor4_1 in one run and by
sg13g2_nand4_1 in the other, with two copies of the cell on each net. Each
output carried 3 fF. The walk covers every one-input change of every state,
24 edges. The margin of X against each reader was sampled 10 ns after each
pin edge. The readers are the inverter, with its DC switching voltage, and
the mux devices gated by X, with their constant-current threshold. A
candidate passes at a corner if every margin is at least 10% of VDD and
every output is within 10% of VDD of its rail at every sample.

The run was ``python3 benches/fa14_study.py`` on the first six candidate CDLs
with ``--period 10 --jobs 2``, at commit 56d6159 with the candidates as
committed next. It took 15 minutes on two workers while other jobs shared the
cores. buffered_keep2 and buffered_wide came from a helper's probe outside the
project, which found them passing in a bench of its own. The same command on
those two, with ``--jobs 6``, took 92 s at commit c14c207.

Results
=======

Margins are in % of VDD. The settle time is the slowest edge at
slow_1p08V_m40C, from the pin's edge until every reader's margin stays
above 10%. A failing candidate shows 10 ns there, because its margin never
held.

.. list-table::
   :header-rows: 1

   * - candidate
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
     - sf_1p08V_m40C
     - fs_1p08V_m40C
     - settle (ns)
   * - no_keeper
     - fail, 1.6
     - fail, 4.5
     - fail, 0.9
     - fail, -0.6
     - fail, 8.3
     - fail, -5.9
     - 10
   * - one_keeper
     - fail, -61.5
     - fail, -58.0
     - fail, -47.9
     - fail, -65.1
     - fail, -55.5
     - fail, -50.9
     - 10
   * - stack4
     - fail, -35.4
     - pass, 35.6
     - fail, -23.7
     - pass, 27.6
     - pass, 38.0
     - fail, -35.2
     - 10
   * - stack8
     - pass, 32.7
     - pass, 35.6
     - pass, 47.5
     - pass, 27.6
     - pass, 38.0
     - pass, 38.1
     - 4.31
   * - conditional
     - pass, 32.7
     - pass, 35.6
     - pass, 47.5
     - pass, 27.6
     - pass, 38.0
     - pass, 38.1
     - 3.18
   * - buffered
     - pass, 32.7
     - pass, 35.6
     - pass, 47.5
     - pass, 27.6
     - pass, 38.0
     - fail, -30.1
     - 3.17
   * - buffered_keep2
     - pass, 32.7
     - pass, 35.6
     - pass, 47.5
     - pass, 27.6
     - pass, 38.0
     - pass, 38.1
     - 3.43
   * - buffered_wide
     - pass, 32.7
     - pass, 35.6
     - pass, 47.5
     - pass, 27.6
     - pass, 38.0
     - pass, 38.1
     - 2.74

Observations:

- Without a keeper the weak 0 misses everywhere, by the most at fs and
  fast -40 C. That is the case of finding R3 of the design review.
- A single minimum keeper holds X low at every corner where X must rise
  through a pass PMOS from a net that nor4_1 holds high, so X never rises
  and the outputs are wrong. Four in series lose the same fight at
  typ_1p20V_25C, slow_1p08V_m40C and fs_1p08V_m40C.
- Buffering A and B passes at every corner but fs_1p08V_m40C (fast NMOS,
  slow PMOS). There the one-device keeper wins on the edge that lifts X
  through a pass PMOS from an in-cell inverter (A falling into !A&B&CI).
- stack8, the conditional keeper, buffered_keep2 and buffered_wide pass
  everywhere with the same smallest margin, 27.6% at fast_1p32V_m40C. That
  margin belongs to X at a strong 1 against the mux PMOS threshold, not to
  the weak state.
- Widening the buffer PMOS and the pass pair to 1.12 um lets a one-device
  keeper pass at fs_1p08V_m40C, where buffered fails.

buffered_wide wins with 25 devices, three fewer than ucan_fa_1, and
15.87 um of device width against ucan_fa_1's 18.96 um of then. A and B drive gates only, which
the specification prefers, and CI is its one diffusion-driving pin. Its
slowest weak edge settles in 2.74 ns at slow_1p08V_m40C and 0.56 ns at
slow_1p08V_125C. The first run chose the conditional keeper (27 devices),
because buffered_keep2 and buffered_wide had not been run yet. The helper's
probe also found that buffered_wide fails at fs_1p08V_m40C once its keeper
is 0.25 um wide (1.14 times the current of 0.15 um), so its keeper has the
least room of the passing candidates. That probe is not part of the project.

The single-stage rated period is 1.25 times the slower of these, 3.43 ns,
rounded up to 3.45 ns. It is written into the specification once, and the
weak bench samples at it.

Not measured
============

The driver's slew on a diffusion pin with the keeper, against a capacitive
load of the same size (finding K1 of the keeper review), was not run by the
project, and it stays open in signoff/pending (review:K1). With A and B
buffered, the keeper no longer loads a pin net.

Layout
======

cells/ucan_fa14_1/ucan_fa14_1.py draws the cell in 20 sites. It passes drc,
lvs, pex, lef, abutment and original in ``signoff run``, and its weak bench
runs on the extracted netlist, in the CI run of commit 3ace9cd. The layout
led to one change of the circuit,
a second reader PMOS (MP12, 1.12 um), which brings the cell to 26 devices.

Rows and wiring
---------------

The devices stand in four strips: the S and CI inverters, the two muxes, the
XOR core with the reader, the keeper and the A inverter, and the B and CO
inverters. S and CO sit at the two cell edges.

Each mux column holds the NMOS and the PMOS of one transmission gate, on two
poly pieces that take X and XN. Every mux slot then holds one net in both
rows (CI, SN, CIN, CON and AN), and the four X pieces and four XN pieces
alternate along the strip. X reaches its pieces on two Metal1 tracks, and
XN joins its pieces in a poly line between them. A first attempt paired an
NMOS and a PMOS of one gate net in each column, as the other cells do. SN
and CON, and AN and CI, then swap rows between the two mux strips, and a
track assignment in a scratch script outside the project found no wiring
for it.

Most nets join the two rows in Metal2, because a Metal1 strap through the
channel would cut every track that passes it. The LEF carries the Metal2 as
an OBS (doc/layout_rules.rst, ucan_fa14_1).

Width
-----

``python -m ucan.arrangement cells/ucan_fa14_1/candidates/buffered_wide.cdl
--cell ucan_fa14_1`` tries every pairing of the 25 devices into columns of
one gate net, and every order and orientation of the columns. It pairs each
PMOS with an NMOS, so it refuses the drawn CDL, whose gate net X has four
PMOS and three NMOS. On the study's circuit it took 4 minutes and printed six
diffusion nets of odd degree in each row, so at least three strips, and at
least three breaks for the 13 columns of the 25-device circuit. That alone
takes 8.80 um, or 19 sites, with the keeper's two wider slots. The drawn cell
has three breaks too, with split mux columns, and needs 20 sites for the
reader's second PMOS, which has a column of its own.

A single strip of the 25-device circuit, with only n0 left without a
contact, would take 6.94 um (15 sites). The aim of 12 sites therefore cannot
be met with this circuit in one row of this height, and the goal
ucan_fa14_1.area_um2 stays open in signoff/pending.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - sites
     - aim (sites)
   * - ucan_fa14_1
     - 26
     - 20
     - 12 (missed)
   * - ucan_fa_1
     - 28
     - 17
     - 17 (met)
   * - kit composition (2 xor2_1, a22oi_1, inv_1)
     - 
     - 25
     - 

These are the widths that ``make widths`` printed at commit 3ace9cd
(doc/results.rst).

Weak bench on the extracted netlist
-----------------------------------

signoff's spec check runs the weak bench (benches/weak.py) on the extracted
netlist at the six corners, with the drivers and the 3.45 ns sample time of
the schematic runs. The first drawn cell, with the study's single reader
PMOS, which was not committed, failed at slow_1p08V_m40C with a margin of
-2.36% (X after A into
A&B&!CI, nand4_1 on CI). It passed at the other five corners.

The schematic has no wiring capacitance. In the extracted netlist X carries
3.2 fF and XN 2.6 fF of it, 0.84 fF of which couples X to XN. After A rises,
X falls through the pass PMOS to about 0.55 V, where the reader barely
switches, and XN rises at about 0.2 V/ns until the keeper takes over. We
ran the bench at slow_1p08V_m40C on edited copies of that extracted netlist
(``benches/weak.py --netlist``):

.. list-table::
   :header-rows: 1

   * - change to the extracted netlist
     - weak_margin (%)
     - settle (ns)
   * - none
     - -2.36
     - 3.45
   * - keeper 0.20 um / 0.25 um
     - -2.42 / -2.43
     - 3.45
   * - reader NMOS 0.15 um
     - -1.86
     - 3.45
   * - reader PMOS 1.24 um
     - -1.99
     - 3.45
   * - reader PMOS 2.24 um
     - 47.14
     - 3.13
   * - no wiring capacitance on X / on XN
     - 47.48 / 47.48
     - 2.67 / 2.29
   * - no wiring capacitance at all
     - 47.48
     - 2.05

The keeper's width does not matter, because XN, which drives its gate, is
what is late, and a 0.25 um keeper failed at fs_1p08V_m40C (-14.67%). The
reader's PMOS does matter, so the drawn cell carries a second one beside the
first. With the layout redrawn for it (commit 3ace9cd), ``signoff run
signoff/ucan.toml --only spec`` gave:

.. list-table::
   :header-rows: 1

   * - corner
     - weak_margin (%)
     - settle (ns)
     - outputs at the sample
   * - typ_1p20V_25C
     - 31.90
     - 0.42
     - within 10%
   * - slow_1p08V_125C
     - 34.85
     - 0.66
     - within 10%
   * - slow_1p08V_m40C
     - 24.81
     - 3.37
     - 101% off
   * - fast_1p32V_m40C
     - 27.17
     - 0.26
     - within 10%
   * - sf_1p08V_m40C
     - 37.25
     - 0.57
     - within 10%
   * - fs_1p08V_m40C
     - 38.11
     - 1.52
     - within 10%

The margin passes the specification's 10% at every corner. At
slow_1p08V_m40C, however, X settles 3.37 ns after A rises into A&B&!CI, and
the outputs have not followed it at the 3.45 ns sample, so the bench flags
CON, SN and X there. That part of the study's pass rule fails, and it is
listed in signoff/pending. A third reader PMOS, drawn and extracted the
same way, did worse (12.78%, 3.43 ns), because each PMOS adds its gate to
X's load. The single-stage rated period therefore needs the extracted
settle time, about 3.4 ns at slow_1p08V_m40C, rather than the schematic's
2.74 ns, before chain_fa14 rates the period of a chain.

Faults
------

Two deliberate test bugs under tests/faults/ guard the drawn cell, and
signoff's faults check plants each in a copy of the project. keeper_deleted
removes the keeper from the CDL and the generator, whose column becomes a
break, and must fail spec:weak_margin. inner_node_cut cuts X's Metal1 track
between the reader and the XOR in the generator only, and must fail
lvs:ucan_fa14_1. The CI run of commit 3ace9cd reported both caught (faults,
2 of 2). A copy of that commit with keeper_deleted applied, extracted and run
through ``benches/weak.py --netlist``, gave -1.84% at slow_1p08V_m40C and
-0.47% at slow_1p08V_125C.
