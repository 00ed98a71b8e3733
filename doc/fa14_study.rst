==========================
ucan_fa14_1 circuit study
==========================

ucan_fa14_1 is the full adder of An Efficient LSI Implementation of the
Summation of Products in Convolution Operation for Binarized Neural Networks
(Section II.D, the 14-transistor adder), restored so that S and CO are true
polarity and full swing. This note chooses its circuit at L 0.13 um. The
chosen CDL is cells/ucan_fa14_1/ucan_fa14_1.cdl, and every candidate is kept
beside it in cells/ucan_fa14_1/candidates/.

The circuit was chosen twice. The keeper study chose the first drawn circuit
by the weak bench and then the fewest devices. It passed the weak bench at
every corner but was 2.1 times slower than the kit composition at
typ_1p20V_25C and 8.4 times at slow_1p08V_m40C, so the delay study below
chose again with delay deciding, among the candidates that hold every output
that an input change leaves at its level. The keeper study is kept after it
as the record of the first circuit.

The chosen circuit
==================

A and B are buffered by in-cell inverters, and a 4T XOR gives X = AN^BN. With
A = B = 1 both pass PMOS carry a weak 0, and two NMOS in series from X to VSS,
gated by B and A, pull X to the rail in that state only. X therefore has no
weak level in any settled state, and ``python3 -m ucan.weak`` lists no weak
node. The restore never fights the pass pair in a settled state, and it
starts from the input edge rather than from the reader.

The carry mux selects CIN with X = 1. With X = 0 (A = B) CON must be the
inverse of A, and two input-gated stacks give it: two NMOS in series, gated
by B and A, pull CON to VSS with A = B = 1, and two PMOS in series pull it to
VDD with A = B = 0. When A or B leaves A = B, the stack that held CON turns
off at the input edge, and CON floats at its old level until X selects CIN.
A pass pair from AN in their place would hand AN's edge to CON about 100 ps
before X switches the mux, and CO would pulse to the other rail and back
(Delay study, Results). Neither stack fights the mux in a settled state.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - NMOS (um)
     - PMOS (um)
   * - MN0 MP0, MN1 MP1
     - input inverters AN, BN
     - 0.74
     - 1.12
   * - MP2 MP3, MN2 MN3
     - 4T XOR, pass pair and series pair
     - 0.64
     - 1.12
   * - MN13 MN5
     - input-gated restore, X to VSS through nr
     - 0.30
     -
   * - MN4 MP4
     - reader XN
     - 0.74
     - 0.50
   * - MN6 MP5
     - CI inverter CIN
     - 0.42
     - 0.64
   * - MN7 MP6 MN8 MP7
     - sum mux SN = X ? CI : CIN
     - 0.30
     - 0.30
   * - MN10 MP9
     - carry mux, CON = CIN with X = 1
     - 0.42
     - 0.64
   * - MN14 MN11, MP12 MP10
     - carry stacks, CON to VSS with A = B = 1 and to VDD with A = B = 0
     - 0.30
     - 0.64
   * - MN9 MP8, MN12 MP11
     - output inverters S, CO
     - 0.84
     - 1.12

That is 28 devices and 18.20 um of device width, the candidate stacked_sized
below. CI drives the sum mux's diffusion and is the one diffusion-driving pin.
A and B drive gates only.

Delay study
===========

Method
------

``python3 benches/fa14_study.py`` runs four benches on each candidate's
schematic at the six corners:

- The weak bench (benches/weak.py) with every diffusion-driving pin driven by
  sg13g2_nor4_1 and by sg13g2_nand4_1, two cells on each net, sampled 3.45 ns
  (the single-stage rated period) after each pin edge. A candidate passes at
  a corner if every weak node's margin is at least 10% of VDD and every
  output is within 10% of VDD of its rail.
- The compare bench's method (benches/compare.py) with both sides as
  schematics: the candidate against 2 sg13g2_xor2_1, sg13g2_a22oi_1 and
  sg13g2_inv_1 from the kit's SPICE, each input driven by sg13g2_inv_1 and
  each output loaded by four, every sensitising arc on both edges from a
  settled start. The composition runs once a corner.
- The history bench (benches/history.py) at the four Liberty corners.
- A glitch walk: every one-input change of the closed walk, 5 ns apart, with
  the compare bench's drivers and loads. For each output that a change leaves
  alone, the deepest swing towards the other rail is recorded. A swing of
  90% of VDD or more is a full-swing glitch.

The choice is the fastest at every corner among the candidates that pass the
weak bench at all six, then the fewest devices. The specification's target
is a worst delay at most 1.25 times the composition's for a cell with a weak
node in a settled state, and at most 1.00 for a cell without one.

Candidates
----------

The four candidates of the keeper study that passed it, the first drawn
circuit, six with the input-gated restore whose carry mux takes AN, and four
whose carry takes its A = B side from input-gated stacks:

.. list-table::
   :header-rows: 1

   * - candidate
     - circuit
     - devices
     - width (um)
   * - stack8
     - eight minimum keepers in series
     - 30
     - 14.34
   * - conditional
     - keeper stack gated by XN, AN and BN
     - 27
     - 14.65
   * - buffered_keep2
     - A and B buffered, two minimum keepers in series
     - 26
     - 14.90
   * - buffered_wide
     - A and B buffered with 1.12 um PMOS, one minimum keeper
     - 25
     - 15.87
   * - drawn
     - buffered_wide with a second 1.12 um reader PMOS (the first drawn cell)
     - 26
     - 16.99
   * - gated_probe
     - drawn with the keeper and the second reader PMOS replaced by the
       input-gated restore (0.30 um), the sizes of the design review's probe
     - 26
     - 16.32
   * - gated
     - gated_probe resized for delay (below)
     - 26
     - 16.26
   * - gated_out
     - gated with 0.84 um output NMOS
     - 26
     - 16.46
   * - gated_row
     - gated_out with 1.24 um input inverter PMOS, the widest that the
       PMOS row holds
     - 26
     - 16.70
   * - gated_wide
     - gated_out with 1.50 um input inverter PMOS
     - 26
     - 17.22
   * - gated_nand
     - gated with the carry mux's data from a NAND2 of A and B in place of
       AN, against CO's glitch
     - 30
     - 18.38
   * - stacked
     - gated_out with the carry's A = B side from two stacks on CON, A next
       to CON, 0.30 um NMOS and PMOS, in place of the pass pair from AN
     - 28
     - 17.06
   * - stacked_mid
     - stacked at 0.50 um NMOS and 0.64 um PMOS
     - 28
     - 18.14
   * - stacked_wide
     - stacked at 0.74 um NMOS and 1.12 um PMOS
     - 28
     - 19.58
   * - stacked_drawn
     - stacked with B next to CON in both stacks and next to X in the
       restore, the order that the layout takes
     - 28
     - 17.06
   * - stacked_sized
     - stacked_drawn with a 0.42 um NMOS and 0.64 um PMOS carry mux and a
       0.64 um pull-up, sized on the extraction (Sizing, below)
     - 28
     - 18.20

Results
-------

Each cell gives the larger of the S and CO delay ratios against the
composition, and FAIL marks a corner where the weak bench failed.

.. list-table::
   :header-rows: 1

   * - candidate
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
     - sf_1p08V_m40C
     - fs_1p08V_m40C
   * - stack8
     - 2.020
     - 2.366
     - 12.192 FAIL
     - 1.572
     - 2.796
     - 7.342
   * - conditional
     - 1.489
     - 1.724
     - 7.911 FAIL
     - 1.218
     - 1.967
     - 4.764
   * - buffered_keep2
     - 1.562
     - 1.811
     - 8.556 FAIL
     - 1.318
     - 2.116
     - 5.144
   * - buffered_wide
     - 1.455
     - 1.554
     - 6.693
     - 1.368
     - 1.804
     - 4.029
   * - drawn
     - 1.674
     - 1.662
     - 6.159
     - 1.568
     - 1.765
     - 3.526
   * - gated_probe
     - 1.032
     - 1.063
     - 1.079
     - 1.027
     - 1.117
     - 1.009
   * - gated
     - 0.895
     - 0.915
     - 0.927
     - 0.893
     - 0.939
     - 0.915
   * - gated_out
     - 0.889
     - 0.908
     - 0.923
     - 0.886
     - 0.932
     - 0.912
   * - gated_row
     - 0.875
     - 0.894
     - 0.907
     - 0.873
     - 0.918
     - 0.895
   * - gated_wide
     - 0.853
     - 0.872
     - 0.902
     - 0.852
     - 0.917
     - 0.867
   * - gated_nand
     - 0.924
     - 0.966
     - 0.998
     - 0.912
     - 0.994
     - 0.944
   * - stacked
     - 0.903
     - 0.914
     - 0.934
     - 0.879
     - 0.915
     - 0.928
   * - stacked_mid
     - 0.966
     - 0.980
     - 1.001
     - 0.937
     - 0.959
     - 0.993
   * - stacked_wide
     - 1.043
     - 1.063
     - 1.087
     - 1.009
     - 1.037
     - 1.074
   * - stacked_drawn
     - 0.883
     - 0.895
     - 0.911
     - 0.861
     - 0.908
     - 0.903
   * - stacked_sized
     - 0.863
     - 0.876
     - 0.911
     - 0.854
     - 0.922
     - 0.870

.. list-table::
   :header-rows: 1

   * - candidate
     - charge ratio, typ_1p20V_25C
     - history, worst of four corners (%)
     - deepest CO glitch (% of VDD)
     - weak bench settle at slow_1p08V_m40C (ns)
   * - stack8
     - 0.781
     - 1.46
     - 53
     - 3.45
   * - conditional
     - 0.762
     - 1.39
     - 35
     - 3.18
   * - buffered_keep2
     - 1.012
     - 0.96
     - 103 (full)
     - 3.43
   * - buffered_wide
     - 1.092
     - 0.66
     - 103 (full)
     - 2.74
   * - drawn
     - 1.180
     - 1.98
     - 103 (full)
     - 2.55
   * - gated_probe
     - 0.939
     - 1.17
     - 70
     - no weak node
   * - gated
     - 0.910
     - 1.76
     - 66
     - no weak node
   * - gated_out
     - 0.918
     - 1.73
     - 65
     - no weak node
   * - gated_row
     - 0.919
     - 1.72
     - 63
     - no weak node
   * - gated_wide
     - 0.921
     - 1.69
     - 60
     - no weak node
   * - gated_nand
     - 0.903
     - 1.86
     - 2
     - no weak node
   * - stacked
     - 0.888
     - 1.81
     - 0
     - no weak node
   * - stacked_mid
     - 0.901
     - 1.80
     - 1
     - no weak node
   * - stacked_wide
     - 0.918
     - 1.78
     - 1
     - no weak node
   * - stacked_drawn
     - 0.887
     - 1.79
     - 0
     - no weak node
   * - stacked_sized
     - 0.914
     - 1.76
     - 1
     - no weak node

No candidate has a glitch on S. Every CO glitch of 35% of VDD or more comes
from A rising into A&!B&!CI, where AN reaches the carry mux before X switches
it. The first eight candidates ran as ``python3 benches/fa14_study.py`` with
``--jobs 4`` under ``taskset -c 0-3`` on the tree of commit 8aed72a, whose
table did not yet label a glitch full or part, in 44 minutes beside other
jobs. gated_out and gated_wide ran the same way with ``--jobs 8`` in 6
minutes, and gated_row on its own in 5 minutes. gated_out, stacked,
stacked_mid and stacked_wide ran again together with ``--jobs 4`` under
``taskset -c 4-7`` in 21 minutes beside other jobs, with gated_out's figures
unchanged, and stacked_drawn and stacked_sized each on its own in 7
minutes.

Observations:

- At the 3.45 ns sample, stack8, conditional and buffered_keep2 fail at
  slow_1p08V_m40C. stack8's margin falls to -1.7%, and the other two leave an
  output off its rail at the sample. The keeper study sampled at 10 ns and
  passed them.
- Every keeper candidate is 3.5 to 12 times slower than the composition at
  slow_1p08V_m40C and fs_1p08V_m40C, because the kept node starts from a
  weak level near the reader's threshold.
- The input-gated restore removes that start. gated_probe is within 1.12
  times the composition everywhere, which the design review's probe
  reported, but it is not below 1.00.
- The reader no longer has to read a weak 0, so its NMOS can be 0.74 um and
  its PMOS small. That, stronger input inverters, a wider XOR NMOS pair and
  minimum mux devices (less gate load on X and XN) bring gated to 0.89 to
  0.94.
- gated_nand removes CO's glitch (2% of VDD against 66%), but the NAND2 loads
  A and B and it is slower than gated at every corner, by up to 7.7% at
  slow_1p08V_m40C, with four more devices.
- gated_wide is the fastest at every corner, but ucan.layout places one
  device a column, and a PMOS of 1.50 um does not fit the PMOS row, which
  holds 1.24 um. The generator stops on it. Two fingers would add a column
  to each input inverter.

- The AN-data candidates' CO glitch reaches 55 to 65% of VDD under four
  sg13g2_inv_1 loads. Under one load on the drawn gated_out it reached the
  full rail and ended after the Liberty's slowest arc from A to CO at every
  Liberty corner, which the settle row forbids (doc/spec.rst, Settle bench).
  The stacked candidates move CO by at most 1% of VDD, because the stack
  that held CON lets go at the input edge.
- Wider stacks load A and B and add diffusion to CON. stacked_mid and
  stacked_wide are slower than stacked at every corner, up to 1.087 times the
  composition at slow_1p08V_m40C.
- stacked_drawn, with B next to CON in both stacks and next to X in the
  restore, is 0.8 to 2.7% faster than stacked at every corner. The study
  does not separate the effect of the stacks' order from the restore's.

The choice is among the candidates that hold CO, the stacked ones. On the
schematic stacked_drawn is the fastest of the first four at every corner, and
faster than gated_out at every corner too. gated_wide and gated_row, faster
still on the AN-data carry, cannot be drawn with the present cell's rows and
contacts. signoff/pending keeps gated_row's 1.24 um input PMOS as a study row
for the stacked carry, where it was not tried.

Drawn, stacked_drawn was 1.14 to 1.26 times the composition on CO, because
CON carries the longest wiring of the cell. Its carry was therefore sized on
the extraction (Sizing, below), and the result, stacked_sized, is faster than
stacked_drawn there at all six corners. We chose stacked_sized. On the
schematic it is faster than stacked_drawn at four corners, equal at
slow_1p08V_m40C (0.911) and 1.5% slower at sf_1p08V_m40C (0.922 against
0.908), where the schematic lacks the wiring that the wider devices drive.

stacked_sized has 28 devices, two more than the AN-data cells. Its glitch
walk moves no held output by more than 1% of VDD, and its history spread is
at most 1.76% on the schematic. On the schematic it is 0.85 to 0.92 times the
composition's worst delay, where the static limit of 1.00 applies, because
the finder lists no weak node.

Sizing
------

The sizes of gated came from changing one group at a time from gated_probe
and keeping what was faster, with the compare bench on schematics at
typ_1p20V_25C (a scratch sweep, run before the study and not kept as
candidates). Each row includes the changes above it.

.. list-table::
   :header-rows: 1

   * - change
     - S ratio
     - CO ratio
   * - gated_probe
     - 1.032
     - 0.967
   * - reader NMOS 0.30 to 0.74 um
     - 0.988
     - 1.015
   * - input inverters' NMOS 0.42 to 0.74 um
     - 0.973
     - 1.026
   * - XOR NMOS pair 0.42 to 0.64 um
     - 0.917
     - 0.946
   * - reader PMOS 1.12 to 0.84 um
     - 0.896
     - 0.924
   * - mux devices 0.42 to 0.30 um
     - 0.883
     - 0.920
   * - reader PMOS to 0.50 um (gated)
     - 0.857
     - 0.895
   * - output NMOS 0.74 to 0.84 um (gated_out)
     - 0.851
     - 0.889
   * - input inverters' PMOS 1.12 to 1.24 um (gated_row)
     - 0.842
     - 0.875

The last two rows are from the study runs. Changes that were tried and not
kept: mux devices at 0.64 um (S 1.061), the restore at 0.64 um (S 0.943
against 0.917), the XOR NMOS pair at 0.74 um (0.903 against 0.896), output
inverters at 0.64 um (0.907), a reader NMOS of 0.50 um (0.871 against
0.868), and output inverters of 1.00 and 1.50 um with 0.64 um muxes (1.081).

The carry was then sized on the extraction, because CON carries the longest
wiring of the drawn cell (about 3.3 fF, of which 0.7 fF to XN), which the
schematic does not see. Drawn with 0.30 um devices throughout, stacked_drawn
was 1.18 to 1.26 times the composition's worst delay on CO, slowest where CON
rises through the carry mux's PMOS after B falls with A = 1 and CI = 0. The
widths of the extracted netlist were edited and the compare bench run again
on it at the six corners (worst of S and CO):

.. list-table::
   :header-rows: 1

   * - carry
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
     - sf_1p08V_m40C
     - fs_1p08V_m40C
   * - 0.30 um throughout (stacked_drawn)
     - 1.182
     - 1.206
     - 1.255
     - 1.138
     - 1.203
     - 1.218
   * - mux PMOS and pull-up PMOS 0.64 um
     - 1.081
     - 1.109
     - 1.120
     - 1.062
     - 1.119
     - 1.094
   * - and mux NMOS 0.42 um (stacked_sized)
     - 1.065
     - 1.073
     - 1.103
     - 1.038
     - 1.119
     - 1.087

The last row is faster at five corners and equal at sf_1p08V_m40C (1.1189
against 1.1188). Other edits were run at slow_1p08V_m40C alone. A 0.64 um
mux PMOS with the 0.30 um pull-up gave 1.148, and 0.84 um 1.145. A 0.64 um
mux NMOS with it gave 1.241, worst on B falling with A = 0 and CI = 1, and
1.254 with a 0.74/1.12 um CI inverter besides. From the second row, a 0.50 um pull-up gave 1.110, a 0.42 um
pull-down 1.125 and a 0.64 um CI inverter NMOS 1.110. stacked_sized was then
drawn (Layout, below).

Layout
======

cells/ucan_fa14_1/ucan_fa14_1.py draws stacked_sized in 22 sites (10.56 um,
39.92 um2). It passes drc, lvs, pex, lef, abutment, original and routed in
the timed CI run of doc/results.rst (CI time, ucan_fa14_1 with carry
stacks). Its 15 gate columns stand in five strips with four breaks:

.. list-table::
   :header-rows: 1

   * - strip
     - columns
   * - 1
     - S inverter (MN9/MP8), CI inverter (MN6/MP5)
   * - 2
     - the three split mux columns (MN7/MP6, MN8/MP7, MN10/MP9)
   * - 3
     - reader (MN4/MP4), CO inverter (MN12/MP11)
   * - 4
     - A inverter (MN0/MP0), XOR (MN3/MP3, MN2/MP2), then MN13/MP1, MN5/MP10
       and MN1/MP12: the restore under the B inverter's PMOS and the carry
       pull-up, and the B inverter's NMOS under the pull-up's B device
   * - 5
     - the carry pull-down (MN14, MN11), NMOS only

The restore and both carry stacks sit beside the A and B inverters, so their
gate nets are short. X runs as a poly line through the muxes into the
reader. CON leaves the mux on the channel tracks and crosses strip 4 in a
Metal2 band at the top of the cell to the stacks. The channel holds five
tracks at 1.14, 1.54, 1.935, 2.33 and 2.695 um, and doc/layout_rules.rst
(ucan_fa14_1) gives the rules that the drawing needed. The generator reads
every width from the CDL. Unequal restore widths or a pass pair below
0.30 um widen a slot and cost one site. CI and CO carry their own Metal2
links as port shapes too, because the muxes' Metal2 links leave a router no
Via1 onto their Metal1 (doc/layout_rules.rst, ucan_fa14_1).

The extraction of the committed drawing puts 2.67 fF on X, 2.22 fF on XN,
1.80 fF on AN, 2.06 fF on BN and 3.32 fF on CON, coupling included. The
compare bench on the extracted netlists (signoff's spec check in the timed CI run of
doc/results.rst, CI time, ucan_fa14_1 with carry stacks) gives these
worst-delay ratios against the extracted composition:

.. list-table::
   :header-rows: 1

   * - output
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - S
     - 0.991
     - 1.033
     - 1.076
     - 1.007
   * - CO
     - 1.075
     - 1.086
     - 1.117
     - 1.047

The first drawn cell gave 2.07 and 2.08 at typ_1p20V_25C and 8.35 and 8.74 at
slow_1p08V_m40C. The new cell misses the static limit of 1.00 on S by up to 7.6% at three corners and on CO by 4.7 to 11.7% at all four, which signoff/pending lists. On the schematic it was 0.85 to 0.92. Its charge per transition is 1.03 to 1.07 times the
composition's, its leakage 0.76 to 0.99 times and its area 0.88 times.

CO is slowest when B falls with A = 1 and CI = 0. X then follows BN through
the pass PMOS, and CON rises through the carry mux's PMOS once XN has fallen,
over the longest wiring of the cell. S is slowest when B rises with A = 1
and CI = 0. A drawing that keeps the carry stacks beside the muxes would
shorten CON, but A and B would then have to cross the cell. It was not done.

The history bench on the extraction (same run) gives a spread of at most
1.24% at the four Liberty corners, against 11.87% for the first drawn cell at
typ_1p20V_25C, and the weak bench, which finds no weak node, flags no node at
any corner.

Chain
=====

chain_fa14 runs four extracted cells at the rated period of 2.35 ns
(doc/spec.rst, Rated period). Each corner's slowest settle, from the step's
edge until every output and inner node is within 10% of VDD of its rail and
every gate-driving node's margin is at least 10% of VDD:

.. list-table::
   :header-rows: 1

   * - corner
     - settle (ns)
   * - typ_1p20V_25C
     - 1.069
   * - slow_1p08V_125C
     - 1.742
   * - slow_1p08V_m40C
     - 1.894
   * - fast_1p32V_m40C
     - 0.676
   * - sf_1p08V_m40C
     - 1.365
   * - fs_1p08V_m40C
     - 1.503

At every corner the slowest step is B falling into A&!B&CI with the CIs held
at 1 and nor4_1 drivers, and stage 4's S is the last to settle. Every output
was within 0.02% of VDD of its rail at the sample, and the least margin was
27.2% of VDD (fast_1p32V_m40C). The figures are from signoff's spec check in
the same run. The first drawn cell's chain, at the 18.05 ns that its own
Liberty rated, settled in 13.8 ns at slow_1p08V_m40C.

Faults
======

Three deliberate test bugs under tests/faults/ guard the cell, and signoff's
faults check plants each in a copy of the project:

.. list-table::
   :header-rows: 1

   * - fault
     - change
     - must fail
   * - restore_deleted
     - MN5 out of the CDL and the generator, which leaves MN13 on X with its
       source open
     - spec:weak_margin
   * - pass_pair_shrunk
     - MP2 and MP3 at 0.15 um in the CDL, which the generator reads
     - spec:chain_fa14_outputs
   * - inner_node_cut
     - X's Metal1 cut between the reader and the XOR, in the generator only
     - lvs:ucan_fa14_1

The shrink is chosen from the clean chain's slack at slow_1p08V_m40C, where
it settles in 1.894 ns of 2.35 ns. ``benches/chain.py --period 2.35`` at that
corner on extractions of the shrunk cell gave:

.. list-table::
   :header-rows: 1

   * - pass pair (um)
     - chain_outputs (% of VDD)
     - settle (ns)
   * - 1.12 (drawn)
     - 0.02
     - 1.894
   * - 0.30
     - 7.66
     - 2.331
   * - 0.15
     - 102.24
     - 2.350

The 0.30 um row is from signoff's faults check, which planted that width
first, and the 0.15 um row from a run of the bench on a scratch copy with
the patch applied. 0.30 um leaves stage 4's S within the output row's 10%,
so it is no catch. At 0.15 um, the least Activ width, stage 4's S is still
at the other rail at the sample. The generator widens the XOR's PMOS slots
for it and the cell takes 23 sites.

Keeper study (the first circuit)
================================

The first circuit
-----------------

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
------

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
-------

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
------------

The driver's slew on a diffusion pin with the keeper, against a capacitive
load of the same size (finding K1 of the keeper review), was not run by the
project, and it stays open in signoff/pending (review:K1). With A and B
buffered, the keeper no longer loads a pin net.

The first drawing
-----------------

cells/ucan_fa14_1/ucan_fa14_1.py draws the cell in 20 sites. It passes drc,
lvs, pex, lef, abutment and original in ``signoff run``, and its weak bench
runs on the extracted netlist, in the CI run of commit 3ace9cd. The layout
led to one change of the circuit,
a second reader PMOS (MP12, 1.12 um), which brings the cell to 26 devices.

Rows and wiring
~~~~~~~~~~~~~~~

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
~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~

Two deliberate test bugs under tests/faults/ guard the drawn cell, and
signoff's faults check plants each in a copy of the project. keeper_deleted
removes the keeper from the CDL and the generator, whose column becomes a
break, and must fail spec:weak_margin. inner_node_cut cuts X's Metal1 track
between the reader and the XOR in the generator only, and must fail
lvs:ucan_fa14_1. The CI run of commit 3ace9cd reported both caught (faults,
2 of 2). A copy of that commit with keeper_deleted applied, extracted and run
through ``benches/weak.py --netlist``, gave -1.84% at slow_1p08V_m40C and
-0.47% at slow_1p08V_125C.
