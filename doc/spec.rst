=============
Specification
=============

UCAN extends sg13g2_stdcell with the carry-save cells that the kit lacks: full
adders, a half adder and a majority gate, and later three-input parity and a
4-2 compressor. They are row cells that abut the kit's cells in any order and
flip, and they go through Yosys and OpenROAD like the kit's own. Some cells use
reduced-transistor pass networks, as in An Efficient LSI Implementation of the
Summation of Products in Convolution Operation for Binarized Neural Networks
(Sections II.C and III.B). Their weak levels stay inside the cell. Every output
pin is driven by a static CMOS stage, so Liberty and STA see an ordinary cell.

Every limit that verification needs is given here once. Each is encoded once,
in signoff/ucan.limits.toml, when the check that judges it is built.

Cells
=====

Release 1 holds five cells and release 2 adds six. Names, pin names and the
X/Y output convention follow the kit, and every pin is of true polarity as
listed.

.. list-table::
   :header-rows: 1
   :widths: 14 6 22 12 8 26 12

   * - cell
     - release
     - function
     - inputs
     - outputs
     - circuit
     - weak nodes
   * - ucan_maj3_1
     - 1
     - X = maj(A,B,C)
     - A B C
     - X
     - mirror carry and an output inverter
     - none
   * - ucan_fa_1
     - 1
     - S = A^B^CI, CO = maj(A,B,CI)
     - A B CI
     - S CO
     - static mirror adder (24 devices) and two output inverters
     - none
   * - ucan_ha_1
     - 1
     - S = A^B, CO = A&B
     - A B
     - S CO
     - static, NOR2 into AOI21 for S and NAND2 into an inverter for CO
       (16 devices), two stages from each pin to each output
     - none
   * - ucan_fa14_1
     - 1
     - as ucan_fa_1
     - A B CI
     - S CO
     - the adder on a 4T XOR of the paper's Section II.D, Fig. 6(b), fed by in-cell
       inverters of A and B, an input-gated restore on the XOR node (two NMOS in
       series gated by A and B), transmission-gate muxes whose carry takes its
       A = B side from input-gated stacks (A and B in series to each rail), and
       static output stages (28 devices)
     - none in a settled state (the XOR node's weak 0 is restored)
   * - ucan_xnfa_1
     - 1
     - P_i = !(A_i^W_i), S = P0^P1^P2, CO = maj(P0,P1,P2)
     - A0 W0 A1 W1 A2 W2
     - S CO
     - three 4T XNORs, each restored inside the cell by an inverter with a
       half keeper, into an adder core whose nodes carry at most one weak
       polarity (the paper's product-plus-adder stage, Section III.B, Fig. 9,
       without its mixed-level nodes)
     - XNOR nodes (weak 1), core nodes by design
   * - ucan_fa_2, ucan_fa_4
     - 2
     - as ucan_fa_1
     - A B CI
     - S CO
     - larger output stages
     - none
   * - ucan_xor3_1
     - 2
     - X = A^B^C
     - A B C
     - X
     - chosen by its own study
     - by design
   * - ucan_xnor3_1
     - 2
     - Y = !(A^B^C)
     - A B C
     - Y
     - as ucan_xor3_1
     - by design
   * - ucan_maji3_1
     - 2
     - Y = !maj(A,B,C)
     - A B C
     - Y
     - mirror carry
     - none
   * - ucan_cmp42_1
     - 2
     - A+B+C+D+CI = S + 2(CO + COUT), COUT independent of CI
     - A B C D CI
     - S CO COUT
     - two adder stages, COUT from the first
     - by design

Drive strength 1 means an output stage no weaker than sg13g2_inv_1 (NMOS
0.74 um, PMOS 1.12 um), except S of ucan_ha_1, which its AOI21 drives through
two devices in series, as in sg13g2_xor2_1, and which is weaker than
sg13g2_inv_1: two 0.74 um NMOS in series pull it down for A&B, and a 1.06 um
PMOS in series with a 1.24 um one pulls it up. The bound for drive strengths
2 and 4 is not defined yet. Each datasheet gives the device count, keepers
included, and marks every input pin that drives diffusion.

Area
----

Widths are whole numbers of 0.48 um sites in the 3.78 um row. Each cell is
compared with its nearest kit composition, whose widths are the SIZE values of
the kit's cell LEF as read by ``python3 -m ucan.widths``.

.. list-table::
   :header-rows: 1

   * - cell
     - aim (sites)
     - kit composition
     - sites
     - um2
   * - ucan_maj3_1
     - 8
     - 2 nand2_1, 1 o21ai_1
     - 13
     - 23.59
   * - ucan_fa_1
     - 17
     - 2 xor2_1, 1 a22oi_1, 1 inv_1
     - 25
     - 45.36
   * - ucan_ha_1
     - 10
     - 1 xor2_1, 1 and2_1
     - 13
     - 23.59

Weak levels
===========

A weak node is a node that, for some input state, is driven only through a
device that passes its weak level (a PMOS passing 0, an NMOS passing 1). These
rules hold for every cell:

- No output pin carries a weak level. Each output is driven by a static CMOS
  stage from the rails.
- No node floats in any input state, and no state shorts the rails.
- No node carries both weak levels.
- Every weak node is read only by gates inside the cell and has a half keeper
  fed back from its reader. A reader is any gate that the node drives, the
  gates of pass devices included.
- The margin of a weak node is its distance from each reader's threshold, one
  rated period after the last input edge, with the node starting from the
  opposite level. A gate's threshold is its switching voltage from a DC sweep
  at that corner. A pass device's threshold is its Vt at that corner, so an
  NMOS that must be off needs a gate voltage of at most Vtn minus the margin.
- The margin is at least 10% of VDD at every corner.
- An input pin may drive diffusion, as a 4T XOR's inputs do. The correlation
  bench must show that STA times paths through such a pin correctly.
  ucan_fa14_1 fails this rule as built: with sg13g2_nor4_1 driving CI, A and
  B to S are slower than STA reports by more than the correlate limit,
  because when A or B flips X the sum mux joins SN to CI and charges SN
  through the CI driver. The Liberty's A and B arcs are characterised with
  CI held by an ideal source, so no table or pin capacitance carries that
  driver.
- At most two input pins that drive diffusion, of any UCAN cells, share one
  net. Every netlist that the project makes is checked for this. Input pins
  that drive only gates are preferred, because no flow can enforce the limit
  and STA cannot see a keeper's DC load on the driving net.

The rules on floating, weak levels and keepers apply to every node that
drives a gate. A node inside a series stack that drives no gate (the inner
node of an NMOS pair or of a keeper stack) is a stack node. It may float or
sit at a weak level, and it is checked only for charge sharing onto the
gate-driving node that it touches.

The weak nodes of each cell are found from its CDL by a switch-level pass over
every input state (``python3 -m ucan.weak CDL CELL``), and the finder lists
kept nodes and stack nodes too. A keeper is a series path from the node to a
rail, through stack nodes only, with a device gated by an output of the
node's reader, and it counts only where the node is weak without it. The weak bench flags
every node of the extracted netlist that settles more than 10% of VDD from both
rails in any state. The two lists must agree.

Corners
=======

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - VDD
     - temperature
     - Liberty
   * - typ_1p20V_25C
     - mos_tt
     - 1.20 V
     - 25 C
     - yes
   * - slow_1p08V_125C
     - mos_ss
     - 1.08 V
     - 125 C
     - yes
   * - slow_1p08V_m40C
     - mos_ss
     - 1.08 V
     - -40 C
     - yes (the kit has none, so we also write the kit cells')
   * - fast_1p32V_m40C
     - mos_ff
     - 1.32 V
     - -40 C
     - yes
   * - sf_1p08V_m40C
     - mos_sf
     - 1.08 V
     - -40 C
     - no, benches only
   * - fs_1p08V_m40C
     - mos_fs
     - 1.08 V
     - -40 C
     - no, benches only

Characterisation
================

Liberty is written at the four Liberty corners from the netlist that
``signoff extract`` writes, in the kit's form:

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - units
     - time 1 ns, capacitance 1 pF, voltage 1 V, current 1 uA, leakage power
       1 pW, resistance 1 kohm
   * - delay threshold
     - 50% of VDD on input and output
   * - slew thresholds
     - 20% to 80%, no derate
   * - input slew index
     - 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns
   * - load index
     - 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF

Tables are 7 by 7. A 5 by 5 grid with the same end points is allowed only
where the CI budget forces it. Arcs are conditional, with ``when`` and
``sdf_cond``, plus a default arc. Leakage is given for every input state, with
internal power tables and pin capacitance. A pin that drives diffusion takes
its largest capacitance over input states.

No table may be optimistic anywhere on the grid, for setup or for hold:

- Every side state of an arc is run on a 3 by 3 screening grid.
- The full grid is run for every state that is slowest at any screening
  point, and for every state that is fastest at any screening point.
- A ``when`` that covers several states carries their point-wise maximum.
- The true minimum delays reach hold analysis through separate ``when`` arcs
  for the fastest states, which are never merged by maximum.

The same characteriser runs on the kit cells that the blocks and compositions
use. At typ_1p20V_25C signoff's reference check compares those tables with the
kit's own. At slow_1p08V_m40C they are the kit Liberty that cold block timing
needs.

Benches and limits
==================

Benches run on the extracted netlists, at every corner unless the table says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 12 44 24 20

   * - bench
     - what it shows
     - limit
     - rows
   * - weak
     - every weak node in every input state and every transition into and out
       of it, against each reader's threshold, one rated period after the
       edge, at every corner and at -40 C and 125 C
     - margin at least 10% of VDD
     - weak_margin
   * - chain_fa14
     - four ucan_fa14_1 in series (S to A and CO to B of the next), every
       input sequence of the first stage, at the rated period
     - every cell output within 10% of its rail at each sample, and margins
       as the weak bench
     - chain_fa14_outputs, chain_fa14_margin
   * - chain_xnfa
     - ucan_xnfa_1 into ucan_fa14_1 into ucan_fa_1, the first stage driven by
       the transition list below, at the rated period
     - as chain_fa14
     - chain_xnfa_outputs, chain_xnfa_margin
   * - correlate
     - each arc driven and loaded by sg13g2_inv_1, against OpenSTA's delay
       through both, paths through diffusion-driving pins included
     - within 10%, at the four Liberty corners
     - correlate_error
   * - skew
     - every arc at sf_1p08V_m40C and fs_1p08V_m40C, against the
       slow_1p08V_m40C Liberty value at the same slew and load
     - delay no greater than the Liberty value
     - skew_delay
   * - compare
     - each cell against its kit composition, both extracted, every input
       driven by sg13g2_inv_1 and every output loaded by four, every
       sensitising arc on both edges from a settled start; charge per input
       transition and mean leakage recorded
     - each output's worst delay at most the composition's (a static cell),
       or 1.25 times it (a weak-level cell), at the corners with Liberty
     - compare_CELL_OUTPUT
   * - history
     - each arc right after every one-input change into its start state, in
       one walk per cell at the grid's least slew and load, against the same
       arc from a settled start
     - the slowest history at most 10% above the settled delay, at the four
       Liberty corners
     - history_CELL
   * - settle
     - every output that a one-input change leaves at its level, driven and
       loaded by sg13g2_inv_1 and at the grid's least slew and load
     - its last crossing of VDD/2 no later than the Liberty's largest delay
       from the pin, at the four Liberty corners
     - settle_CELL

Compare bench
-------------

A library user picks a UCAN cell only where it is smaller than the kit cells
it replaces and at least as fast. Each cell is therefore held against one kit
composition of the same function. Both sides are the netlists that
``signoff extract`` writes, and the bench (benches/compare.py) builds the
composition from the kit cells' extractions.

.. list-table::
   :header-rows: 1

   * - cell
     - kit composition
   * - ucan_maj3_1
     - N1 = sg13g2_nand2_1(A, B), N2 = sg13g2_o21ai_1(A1 = A, A2 = B, B1 = C),
       X = sg13g2_nand2_1(N1, N2)
   * - ucan_fa_1, ucan_fa14_1
     - P = sg13g2_xor2_1(A, B), S = sg13g2_xor2_1(P, CI),
       CN = sg13g2_a22oi_1(A1 = A, A2 = B, B1 = CI, B2 = P), CO = sg13g2_inv_1(CN)
   * - ucan_ha_1
     - S = sg13g2_xor2_1(A, B), CO = sg13g2_and2_1(A, B)

Every input is driven by the extracted sg13g2_inv_1 from a 20 ps ideal edge,
and every output is loaded by four of them. The cell and its drivers have
separate supplies. The rules are these:

- Every sensitising arc (a pin and a state of the other inputs in which an
  output follows the pin) is run on both edges, each in a transient of its
  own that starts from the operating point of its side state.
- A delay runs from the input pin's crossing of VDD/2 to the output's last
  crossing of VDD/2 before it settles. Each output's worst delay is taken
  over its arcs, on each side apart, and the ratio is the cell's over the
  composition's.
- A static cell's ratio must be at most 1.00 for every output. A weak-level
  cell, one whose weak-node finder lists a weak node in a settled state, may
  reach 1.25.
- The rows hold at every corner that has Liberty.
- Charge per transition is the charge drawn from the cell's own supply over
  a closed walk through every one-input change, divided by the number of
  changes. Leakage is the mean over every static state of the supply's
  power at the operating point, once with the four loads on each output as
  in the delay runs and once without them. A high output feeds its loads'
  gate leakage from the cell's supply, so only the unloaded figure is the
  cell's own. Charge, leakage and area are recorded, not bound.
- Every output level of both sides is checked against the cell's function at
  every operating point and at the end of every step, so a composition or
  cell that computes the wrong function fails the bench.

History bench
-------------

Liberty tables are measured from settled starts, in which each edge starts
from the operating point of its side state, inner stack nodes included. The
same edge can be slower when it follows another input change, because a stack
node that floats in the side state keeps the charge that the states before
left on it. The history bench (benches/history.py) bounds that effect on each
cell's extracted netlist. The rules are these:

- Every input is driven by an ideal straight ramp at the grid's least slew
  (18.6 ps from 20 to 80%, so the ramp lasts 31 ps), and every output is
  loaded by the grid's least load (1 fF).
- The settled delay of an arc (an input pin, a state of the other inputs and
  an edge) is taken for every output that the edge moves, in a transient of
  its own that starts from the operating point of the arc's start state.
- The history delays come from one transient walk per cell, which starts
  from the operating point of the state with every input low. In it every
  ordered pair of consecutive one-input changes (into the arc's start state
  by any pin, then the arc's own edge) occurs exactly once. The walk is an
  Eulerian circuit of the line digraph of the directed input cube, built by
  Hierholzer's algorithm with successors in pin order. It holds n x 2^n x n
  pairs for n inputs (72 for three, 16 for two) in one change more than
  that, so its cost grows with the number of changes and not with the grid.
- A delay runs from the pin's crossing of VDD/2 to the output's last
  crossing of VDD/2 within its step.
- Every step of the walk and every settled transient lasts one period. At
  its end every output must lie within 2% of VDD of the rail that the cell's
  function gives, or the deck runs again with the period doubled (1, 2, 4
  and 8 ns). The walk starts at the period at which the settled arcs
  settled, and a deck that is still unsettled at 8 ns fails the bench.
- The history delay of an arc and output is the slowest over the n changes
  that can precede it. The spread is the largest of (history / settled - 1)
  over every arc and output, and it must be at most 10% at the four Liberty
  corners (rows history_CELL).
- Both decks take a largest step of 5 ps. Against a 0.2 ps step it moved
  no settled delay of ucan_fa_1 or ucan_fa14_1 by more than 0.35% (mean
  0.08%) at typ_1p20V_25C and slow_1p08V_125C. A walk of ucan_fa14_1 at
  typ_1p20V_25C with a 1.25 ps step gave a spread of 12.1% against 11.9%.

The table gives the bench's figures for the tree of commit df91c33, each run
standalone (``--corner``, ``--jobs 1``) with one ngspice thread on one core.
The time is the wall time of the whole run, retries included.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - spread
     - worst arc (history after, settled)
     - time
   * - ucan_maj3_1
     - typ_1p20V_25C
     - 0.25%
     - X on A fall (B=1 C=0), 91.1 ps after C fall (A=1 B=1), 90.9 ps
     - 8 s
   * - ucan_maj3_1
     - slow_1p08V_125C
     - 0.55%
     - X on A fall (B=1 C=0), 142.1 ps after C fall (A=1 B=1), 141.3 ps
     - 6 s
   * - ucan_maj3_1
     - slow_1p08V_m40C
     - 0.00%
     - X on A rise (B=1 C=0), 125.4 ps after B rise (A=0 C=0), 125.4 ps
     - 7 s
   * - ucan_maj3_1
     - fast_1p32V_m40C
     - 0.49%
     - X on A fall (B=1 C=0), 59.3 ps after C fall (A=1 B=1), 59.0 ps
     - 7 s
   * - ucan_fa_1
     - typ_1p20V_25C
     - 1.70%
     - S on CI fall (A=0 B=0), 183.2 ps after A fall (B=0 CI=1), 180.1 ps
     - 20 s
   * - ucan_fa_1
     - slow_1p08V_125C
     - 0.62%
     - S on CI fall (A=0 B=0), 287.1 ps after A fall (B=0 CI=1), 285.4 ps
     - 16 s
   * - ucan_fa_1
     - slow_1p08V_m40C
     - 0.49%
     - S on CI fall (A=0 B=0), 297.2 ps after A fall (B=0 CI=1), 295.8 ps
     - 19 s
   * - ucan_fa_1
     - fast_1p32V_m40C
     - 2.88%
     - S on CI fall (A=0 B=0), 117.1 ps after A fall (B=0 CI=1), 113.8 ps
     - 19 s
   * - ucan_fa14_1
     - typ_1p20V_25C
     - 11.87% (miss)
     - CO on A fall (B=1 CI=0), 305.3 ps after CI fall (A=1 B=1), 272.9 ps
     - 18 s
   * - ucan_fa14_1
     - slow_1p08V_125C
     - 0.51%
     - CO on A fall (B=1 CI=0), 613.8 ps after CI fall (A=1 B=1), 610.7 ps
     - 15 s
   * - ucan_fa14_1
     - slow_1p08V_m40C
     - 0.35%
     - S on A fall (B=1 CI=0), 692.7 ps after B rise (A=1 CI=0), 690.3 ps
     - 57 s (4 ns period)
   * - ucan_fa14_1
     - fast_1p32V_m40C
     - 4.48%
     - CO on A fall (B=1 CI=0), 136.0 ps after CI fall (A=1 B=1), 130.2 ps
     - 11 s
   * - ucan_ha_1
     - typ_1p20V_25C
     - 0.33%
     - S on B rise (A=0), 70.4 ps after A fall (B=0), 70.2 ps
     - 3 s
   * - ucan_ha_1
     - slow_1p08V_125C
     - 0.45%
     - S on B rise (A=0), 108.9 ps after A fall (B=0), 108.4 ps
     - 3 s
   * - ucan_ha_1
     - slow_1p08V_m40C
     - 0.54%
     - S on B rise (A=0), 109.1 ps after A fall (B=0), 108.5 ps
     - 2 s
   * - ucan_ha_1
     - fast_1p32V_m40C
     - 0.21%
     - S on B rise (A=0), 47.5 ps after A fall (B=0), 47.4 ps
     - 2 s

Every run but ucan_fa14_1 at slow_1p08V_m40C settled at the 1 ns period, and
the sixteen runs took 213 s in all. ucan_fa14_1 misses at typ_1p20V_25C,
which signoff/pending lists. With A = B = 1 the stack node n0 of its XOR's
NMOS pair floats. Before the A fall that follows CI falling, n0 holds 0.37 V
from the states before, against 0 V at the operating point, and CO falls
32 ps later. The cell must be changed, and its tables are not padded to cover
the history.

Each state of the walk lasts one period, so no arc starts right after a
state that was held long enough for its stack nodes to reach their operating
point, and such a history can be slower still. n0 sits at 1.03 V at the
operating point of (A, B, CI) = (0, 1, 0) but reaches only 0.78 V after 1 ns
there in the walk. From that operating point, A rising and falling 1 ns later
gives 347.1 ps on the same arc (27% above settled). The characteriser's
earlier transient of both edges started the same way and gave 350.2 ps in
the table (doc/characterisation.rst, Transients). The bench does not cover
such starts.

Settle bench
------------

An output that an input change leaves at its level can still pulse, where
one path through the cell moves it before another path holds it. Liberty
holds only the sensitising arcs, so STA does not see such a pulse, and a
later stage that samples the output before it returns takes a wrong value.
The settle bench (benches/settle.py) holds every such pulse to the delay
that STA already allows from the changing pin. The rules are these:

- A hold case is a start state, a one-input change from it and an output
  whose value the change does not move. A full adder has 12, all on CO.
- Every hold case runs in two set-ups on the extracted cell, each a fixture
  that starts from the operating point of its start state, with a largest
  step of 1 ps. In the gate set-up the changing input is driven by the
  extracted sg13g2_inv_1 from a 20 ps ideal edge, the other inputs are held
  by sg13g2_inv_1 and every output is loaded by one sg13g2_inv_1. In the
  grid set-up the changing input is an ideal straight ramp at the grid's
  least slew (18.6 ps from 20 to 80%, 31 ps from 0 to 100% with the
  library's slew thresholds), the other inputs are ideal DC sources and
  every output carries the grid's least load (1 fF).
- The settle time runs from the pin's crossing of VDD/2 to the output's
  last crossing of VDD/2 after it, and is 0 where the output does not cross.
  The move is the output's largest distance from its rail, in % of VDD.
- The bound is the shipped Liberty's largest cell_rise or cell_fall over
  every timing group from the pin to the output (each ``when`` and the
  default arc), interpolated bilinearly. The gate set-up takes the pin's
  20 to 80% slew as measured, divided by slew_derate_from_library, and the
  capacitance of sg13g2_inv_1's pin A from the kit's Liberty at the corner.
  The grid set-up takes the grid's least slew and load.
- sg13g2_inv_1 drives the pins faster than the grid's least slew on some
  falling edges at typ_1p20V_25C and on most edges at fast_1p32V_m40C (10.3
  to 18.2 ps). Such a slew is extrapolated from the table's first two rows, as
  OpenSTA extrapolates, and the bench's line for that case says so. A load
  off the grid, or a slew above it, fails the bench.
- The kit has no Liberty at slow_1p08V_m40C, so the capacitance there is
  taken from slow_1p08V_125C (2.70 fF), which has the same models and VDD.
- Every output must lie within 2% of VDD of its rail at the operating point
  and of the new state's rail at the end of the window. A window that ends
  too early is doubled, as the history bench's period is (1, 2, 4 and 8 ns).
- settle_ratio, the largest settle time over its bound over every hold case
  and both set-ups, must be at most 1.00 at the four Liberty corners (row
  settle_CELL). hold_move_pct, the deepest move of any held output, is
  recorded and not bound.

The bench prints both figures, one line per hold case and set-up, and the
case of the largest ratio. On ucan_fa14_1 no held output crosses VDD/2 at
any Liberty corner, so settle_ratio is 0. The table gives the deepest move of
any held output and CO's move when A rises with B = CI = 0, the state in
which a carry mux that took AN would pulse, with the bound that its settle
would have met (signoff's spec check in the timed CI run of commit 3a50f62,
doc/results.rst, CI time, Step that follows the edge):

.. list-table::
   :header-rows: 1

   * - corner
     - hold_move_pct
     - CO on A rising, B = CI = 0 (gate, grid)
     - bound (gate, grid)
   * - typ_1p20V_25C
     - 2.52
     - 0.8%, 1.3%
     - 229.6 ps, 219.0 ps
   * - slow_1p08V_125C
     - 2.25
     - 0.8%, 1.2%
     - 369.2 ps, 349.0 ps
   * - slow_1p08V_m40C
     - 2.11
     - 0.7%, 1.0%
     - 390.8 ps, 371.6 ps
   * - fast_1p32V_m40C
     - 2.42
     - 0.9%, 1.3%
     - 143.6 ps, 138.8 ps

At typ_1p20V_25C and fast_1p32V_m40C the deepest move is CO's when A rises
with B = CI = 1, in the grid set-up.
Run on a schematic, the bench can miss a pulse that only the wiring pushes
past the bound, which tests/test_settle.py keeps as the listed miss
test:settle_schematic.

Chain bench
-----------

A kept node's delay adds up along a carry-save chain, so the chain bench
(benches/chain.py) samples four extracted ucan_fa14_1 in series at the rated
period. S of each stage drives A of the next, and CO drives B. The rules are
these:

- Stage 1's A and B are driven by sg13g2_inv_1. The CI of every stage is
  driven by sg13g2_nor4_1 in one set of decks and by sg13g2_nand4_1 in the
  other, with the driver's other inputs holding its stack on, as in the weak
  bench. Every driver is fed by an ideal 50 ps ramp.
- Each CI net carries one cell pin, and every deck is checked against the
  limit of two diffusion-driving pins on a net before it runs. S and CO of
  stage 4 each carry 3 fF.
- Stage 1's inputs follow the closed walk through every one-input change of
  every state (24 steps). The CIs of stages 2 to 4 are held at 0, held at 1,
  or toggled at every step at the same stimulus time as stage 1's change.
  Two drivers and three modes give six decks per corner, which run side by
  side (``--jobs``), each in a folder of its own.
- Each step lasts the rated period plus 2 ns, within which every driven pin
  must cross VDD/2. A pin that does not fails the bench.
- The edge of a step is the latest VDD/2 crossing among the cell pins that
  changed in it, which are stage 1's pin and, where they toggle, the CIs of
  stages 2 to 4. The sample is taken one rated period after the edge.
- At each sample, every S and CO of the four stages is compared with the
  rail that the cell's function gives. Every gate-driving node of every stage
  is compared with each of its readers' thresholds (the weak bench's
  inverter switching voltage or pass-device threshold), signed positive on
  the side of the node's switch-level solution in that stage's input state.
  This holds whether or not the weak-node finder lists a weak node. An inner
  node that drives diffusion only (CIN, the data of the muxes) is compared
  with its rail as the outputs are, and the bench fails if such a node is
  weak in any state. Stack nodes are not sampled.
- The settle time of a step is the last simulated time after the edge, up
  to the sample, at which an output lies more than 10% of VDD from its rail
  or a margin is below 10% of VDD. A settle time equal to the period means
  that the step had not settled at its sample.

The bench prints three figures and notes that name where each was found
(stage, output or node and reader, the step's change, driver and mode),
followed by one line per driver and mode with its slowest settle time.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - chain_outputs
     - the largest distance of any output from its rail at any sample, in %
       of VDD
   * - chain_margin
     - the least margin of any gate-driving node against any reader at any
       sample, in % of VDD
   * - chain_settle_ns
     - the slowest settle time of any step, in ns

``--rate`` with the Liberty of both slow corners prints the rated period and
its computation. At each corner, ngspice measures the kit drivers' slews into
the pin's Liberty capacitance (sg13g2_inv_1 on both edges, sg13g2_nor4_1
rising, sg13g2_nand4_1 falling, each from a 50 ps ideal ramp), between the
library's slew thresholds and divided by its slew_derate_from_library. Each
stage's delay is the worst cell_rise or cell_fall over every arc and when
group into S and CO, interpolated bilinearly at the slew of the arc's pin and
the load of its output, as OpenSTA does. A point outside a table fails,
because the rate does not extrapolate. A and B of stages 2 to 4 see the
worst transition of the previous stage's S and CO, and CI and every pin of
stage 1 see the driver's slew. S and CO load the next stage's A and B pin
capacitance, and stage 4's outputs 3 fF.

The decks take the weak bench's 19 ps largest step. At a steep point of an
output edge at typ_1p20V_25C the bench's sample lay 2% of VDD from a run at
a 5 ps step. A 50 ps step halved the run time and moved the slowest settle
time at slow_1p08V_m40C by 0.3%, but put the same sample 15% of VDD off.

Weak bench and ucan_fa14_1
--------------------------

A half keeper fights the pass device that must move its node. At mos_fs and
-40 C, with A = B = 0 and the keeper on, a rising A must lift the XOR node
through the pass PMOS against the keeper, and a weak driver or a net shared by
several diffusion pins can lose that fight. A cell with a kept node must
therefore meet these rules, as ucan_xnfa_1 must for its XNOR nodes on the
falling edge. ucan_fa14_1's input-gated restore conducts only when the pass
pair already drives X to 0, so it fights no driver, but the weak bench runs on
it all the same:

- The keeper and pass pair are sized for the weakest kit driver of the edge
  that fights the keeper, and for a stated number of diffusion pins on one
  net. For a rising edge that driver is no stronger than sg13g2_nor4_1, whose
  four 1.12 um PMOS in series act as about 0.28 um.
- The datasheet states the number of diffusion pins per net, and every netlist
  that uses the cell is checked against it.
- The weak bench drives each diffusion pin that way, at every corner, and
  includes the transition out of every weak state.
- If the cell fails so driven, its diffusion pins are buffered inside the
  cell.

The single-stage rated period, at which the weak bench samples each node
after each pin edge, is 3.45 ns. It is 1.25 times the slowest settle time of
the keeper circuit that the keeper study chose (2.74 ns at slow_1p08V_m40C),
rounded up to 50 ps (doc/fa14_study.rst, Keeper study). It is not
recomputed here. The cell now drawn has no weak node, and its weak bench
flags no node at the sample.

chain_xnfa transition list
--------------------------

The first stage's inputs follow one walk of 6-bit vectors (A0 W0 A1 W1 A2 W2),
held for one rated period each. The walk must:

- Visit all 64 vectors.
- Make every one-input change of (A_i, W_i) that flips P_i = !(A_i^W_i),
  from each source pair and with the other four inputs held, under each of
  the four states of the other two products. These are 3 x 4 x 8 = 96 steps.
  Sources (1, 1) and (0, 0) count apart, because P_i = 1 is weak from the
  first and strong from the second.
- Step between every ordered pair of distinct product vectors (56 pairs).

Any walk needs at least 128 steps, because each flip needs a one-input step
and the 32 product changes of two or more bits need steps of their own. The
greedy walk of ucan/transitions.py has 134 vectors and 133 steps, as printed by
``python3 -m ucan.transitions``. The same command gives its budget, from a
period of 7.75 ns (the lower bound in the design review, case C4) and 20 s of
CPU per simulated us, which a 28-device adder took at a 20 ps largest step
(design review, R7), scaled by 3 for the chain's 84 or so devices (an
estimate):

.. list-table::
   :header-rows: 1

   * - transitions
     - steps
     - simulated per corner
     - CPU per corner
     - six corners, two cores
   * - the walk
     - 133
     - 1.03 us
     - 62 s
     - 186 s (3.1 min)
   * - all 64 x 63
     - 4032
     - 31.25 us
     - 1875 s
     - 5625 s (93.7 min)

The budget scales with the rated period once that is written here. The
bench's measured time replaces the estimate when the bench runs.

Skewed corners
--------------

sf_1p08V_m40C and fs_1p08V_m40C have no Liberty, so a cell could be slower
there than any Liberty says and still pass every other bench. The skew bench
binds every arc at both corners to the slow_1p08V_m40C Liberty delay. Liberty
for both corners would serve in its place.

Rated period
============

The rated period of a chain is 1.25 times the sum of its stages' Liberty
delays at the slew and load that each stage sees in the chain, at the larger
of slow_1p08V_125C and slow_1p08V_m40C, rounded up to 50 ps. It is computed
once, from the first characterisation of the chain's cells, and written here
as a number. It is never recomputed from a later Liberty, so a slower design
cannot pass by slowing its own bar.

chain_fa14's period comes from the first Liberty of the ucan_fa14_1 circuit
with the input-gated restore (lib/ of commit e012a96), by ``python3
benches/chain.py --cell ucan_fa14_1 --rate lib/ucan_slow_1p08V_125C.lib
lib/ucan_slow_1p08V_m40C.lib``. Each stage's delay is its slowest arc at the
slews on its pins and the loads on its outputs. Stages 2 to 4 see the
previous stage's output transition on A and B, every CI sees the nor4_1 or
nand4_1 slew, stage 1's A and B see the sg13g2_inv_1 slew, and those driver
slews are simulated into the pins' Liberty capacitance. The four stages sum
to 1.824 ns at slow_1p08V_125C and 1.851 ns at slow_1p08V_m40C, and 1.25
times the larger is 2.314 ns. chain_xnfa's period is not computed yet,
because ucan_xnfa_1 has no Liberty.

.. list-table::
   :header-rows: 1

   * - chain
     - rated period
   * - chain_fa14
     - 2.35 ns
   * - chain_xnfa
     - not computed yet (at least 7.75 ns by the design review, case C4)

CI budget
=========

CI must end within 60 minutes on two cores (``taskset -c 0,1``), and every
change that adds cost reports the measured time of each step. Release 2 must
fit the same total.

.. list-table::
   :header-rows: 1

   * - step
     - two cores
   * - install
     - 1 min
   * - layout, LEF, extraction
     - 2 min
   * - characterisation, five cells and the kit cells, four corners
     - 25 min
   * - neuron16 through ORFS
     - 8 min
   * - unit tests
     - 2 min
   * - signoff run
     - 20 min
   * - total
     - 58 min

What is checked
===============

The area aims of ucan_maj3_1, ucan_fa_1 and ucan_ha_1 are encoded as goals in
signoff/ucan.limits.toml, which signoff's goals check judges. The six corners
are declared there too. At each of them signoff's logic check runs the
extracted netlist of each cell through every input vector against its Verilog
model and Liberty function.

At typ_1p20V_25C, slow_1p08V_125C, slow_1p08V_m40C and fast_1p32V_m40C
signoff's liberty check reads our Liberty with OpenSTA and Yosys and
compares its pins, area, senses and specify delays with the other views. Its arcs check simulates every table
at one grid point, and each ``when`` against its slowest side state, within
5% or 2 ps, and pin capacitance, leakage and energy within a factor of 1.35.
The characterisation form above (units, thresholds, index, ``when`` arcs,
the point-wise maximum and the fastest states' own arcs) is written by the
characteriser and held by its unit tests, not by a limit in
signoff/ucan.limits.toml. The skewed corners have no Liberty, and signoff
notes them as corners without one.

The weak-node finder (``python3 -m ucan.weak``) refuses a floating
gate-driving node, a state that joins the rails, a node with both weak levels
and a weak output pin, and ``python3 -m ucan.fanout`` refuses a net with more
than two diffusion-driving pins. Both are held by unit tests on small cases.
The fanout check reads Verilog with Yosys and flattens the hierarchy, names
positional connections by the port order of the cell's Verilog model, and
fails on a netlist that Yosys cannot read or on an instance of a UCAN cell
that is not among the cells it was given.
ucan_fa14_1 has no weak node in a settled state, one diffusion-driving pin
(CI) and two stack nodes (n0, nr), and a unit test runs the fanout check on
neuron16's netlist.

The weak margin is encoded as the [[spec]] row weak_margin (at least 10% of
VDD) in signoff/ucan.limits.toml, on the weak bench's figure, and signoff
judges it on ucan_fa14_1's extracted netlist at every corner. ``make weak``
runs the same bench on the schematic. The bench's output error and flagged
nodes are printed but not encoded as a row.

The history rows history_CELL (at most 10%) are encoded in
signoff/ucan.limits.toml on the history bench's spread, and signoff judges
them on each cell's extracted netlist at the four Liberty corners. ``make
history`` runs the same bench on build/extracted at those corners.

The step rows step_CELL (at most 1.0) are encoded on the step bench's worst
error over its bound of 5% or 2 ps, whichever is looser, and signoff judges
them on each cell's extracted netlist at the four Liberty corners. The bench
is described in doc/characterisation.rst, Step bench. ``make step`` runs it
on build/extracted at those corners.

The compare rows compare_CELL_OUTPUT (at most 1.00, or 1.25 for a cell with
a weak node) are encoded on the compare bench's delay ratios, and signoff
judges them at the four Liberty corners.

The chain rows chain_fa14_outputs (at most 10% of VDD) and chain_fa14_margin
(at least 10% of VDD) are encoded on the chain bench's figures, with
chain_fa14's rated period in its command, and signoff judges them at every
corner.

Nothing encodes or checks any other limit in this document: every other
bench limit, chain_xnfa's rated period, the CI budget and the drive strength.
The unit tests of the transition list check its coverage only, not any
bench.
signoff/pending holds a row for each part that will bring these checks.
