=============
Design review
=============

The design review of the UCAN plan came before any design work. Its three
reviewers had only the requirements and the plan, and each hunted one kind of failure
across the whole design: ordinary operation, limits and mode changes, and
budgets. They worked concrete cases with ngspice on the kit's models and with
Yosys. Every finding was checked against the plan, and the plan was changed.
The changed plan is the specification.

Severity is high where the plan as written could not meet a requirement, and
medium where it met one only by luck or at an unbudgeted cost. Where the test
that covers a finding does not exist yet, the last column names the part that
brings it, and that part has a row in signoff/pending until it is built.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - Built on FA1 of the summation-of-products paper (An Efficient LSI
       Implementation of the Summation of Products in Convolution Operation
       for Binarized Neural Networks, Section III.B), ucan_xnfa_1 has nodes
       that carry both weak levels. At mos_ss, 1.08 V, -40 C the weak 0 and
       weak 1 stood at 0.52 V and 0.60 V 20 ns after the edge, and 2 ns after
       it they had crossed (0.559 V against 0.536 V). One reader needs them
       0.216 V apart.
     - high
     - Each product is restored inside the cell by an inverter with a half
       keeper. No node may carry both weak levels.
     - The weak and chain_xnfa benches at slow_1p08V_m40C and
       fs_1p08V_m40C. The weak bench exists and runs on ucan_fa14_1. Not
       built: ucan_xnfa_1 and its chain_xnfa bench.
   * - R2
     - A skewed reader cannot give a 10% margin. The highest inverter
       threshold at L 0.13 um is about 0.60 V at mos_ss and -40 C, while a
       weak 0 of 0.52 V needs 0.63 V. The XOR node of ucan_fa14_1 also drives
       transmission-gate gates, whose threshold was undefined and whose
       margin was 0.093 V at mos_tt.
     - high
     - Every weak node has a half keeper fed from its reader. A pass device's
       threshold is its Vt at the corner. Keepers count in the device totals.
     - benches/weak.py takes each reader's margin, gates of pass devices
       included (their constant-current threshold), and ``make weak`` runs it
       on ucan_fa14_1's schematic at every corner.
   * - R3
     - "Steady state" was undefined. At mos_ss and -40 C a weak 0 read
       0.500 V at 20 ns (7.1% margin, a fail), 0.430 V at 200 ns and 0.282 V
       at DC (27%, a pass).
     - medium
     - The margin is taken one rated period after the last input edge, with
       the node starting from the opposite level.
     - The weak bench samples one period after each pin edge and fails on a
       4T XOR without a keeper at slow_1p08V_m40C (tests/test_weak_bench.py,
       and the no_keeper candidate of doc/fa14_study.rst).
   * - R4
     - A ``when`` that covers several side states, written from one state's
       table, is optimistic where their delays cross. A weak-level state took
       0.317 ns against 0.141 ns at 18.6 ps input slew, and 0.304 ns against
       0.619 ns at 2.5 ns.
     - high
     - Every side state is screened on a 3 by 3 grid, the full grid is run
       for each state that is slowest at any screening point, and the
       point-wise maximum is written.
     - tests/test_characterise.py takes the point-wise maximum of two
       crossing tables in both orders and picks the slowest and fastest
       states with unequal values in both orders. signoff's arcs check holds
       each ``when`` to its slowest side state at one grid point. Not built:
       a run of every side state at 3 slews by 2 loads against its table.
   * - R5
     - Weak paths are slowest cold, but the blocks were to be timed only at
       the hot slow corner. A weak-level edge took 0.44 ns at 125 C and
       3.82 ns at -40 C (8.6 times), while a static path barely moved.
     - high
     - UCAN and the kit cells that the blocks use are characterised at
       slow_1p08V_m40C, both blocks are timed there, and rated periods use
       the larger of the two slow corners.
     - OpenSTA through the four-stage chain at slow_1p08V_m40C within 10% of
       chain_fa14, and a cold column in the results. Not built: the
       characteriser with the kit cells' cold Liberty, the chain_fa14 bench
       with ucan_fa14_1, and the popcount15 study.
   * - R6
     - A rated period taken from the worst table entry came to about
       10.5 ns, and both the clean chain and the chain with a shrunk pass
       pair settled well inside it at every corner, so the fault was missed.
     - high
     - The period uses each stage's delay at the slew and load that it sees
       in the chain. The shrink is chosen from the clean chain's measured
       slack and stated in the patch.
     - chain_fa14 clean and patched at both slow corners, printing slack.
       Not built: the chain_fa14 bench and the pass-pair fault, with
       ucan_fa14_1.
   * - R7
     - Characterisation did not fit CI. A 49-point sweep of a 28-device
       adder took 19.6 s at a 20 ps step (147 s at 2 ps). Release 1 needed
       about 7,200 transients per corner, 234 CPU-minutes for four corners,
       against 20 minutes on two cores.
     - high
     - One transient carries both edges and all outputs. Stop time and step
       follow the grid point, points run in batches per process, side states
       are screened, 5 by 5 grids with the kit's end points are allowed, and
       the budget is checked by a timed two-core run.
     - ``.ci/run`` under ``taskset -c 0,1`` within 60 minutes, with each
       step's time. ``make check`` prints the characterisation's time, and
       doc/results.rst holds it for two corners of three cells. Not built:
       the cold slow and fast corners and the kit cells, and the timed run
       at four corners.
   * - R8
     - Issues were too large for real flow times. A full iteration took
       near 45 minutes on eight cores, and step 1 held the template, the
       rule table, the generator, two cells and CI.
     - medium
     - Step 1 is split, each release 2 cell has its own issue, and issues
       iterate at the typical corner.
     - Each issue reports the wall time of its flow runs, and ``make check``
       prints the time of each step.
   * - R9
     - One map file cannot assign adders by role. popcount15 gave 11
       identical ``$fa`` cells and only 2 or 3 of them took three XNOR
       products, so neuron16 could not hold both adder cells and the routed
       check would fail.
     - medium
     - neuron16 is a generated structural netlist that places cells by
       role. popcount15 uses one adder cell per run, reports how many
       products ``extract`` covered, and adds the paper's Fig. 9 arrangement
       as a structural column.
     - A unit test that every row cell is in neuron16's netlist, and the
       coverage printed in the results. Not built: neuron16 and the
       popcount15 study.
   * - R10
     - Some corners cannot be served. The kit has no Liberty at 1.08 V and
       -40 C for the correlation bench, and signoff's ``at`` cannot switch
       the model section to mos_sf or mos_fs.
     - medium
     - mos_sf and mos_fs at 1.08 V and -40 C are corners without Liberty,
       where only benches run. Correlation runs where both libraries have
       Liberty, the kit's cold Liberty being our own.
     - ``signoff run --only spec,liberty`` shows no failure from a missing
       Liberty. The six corners are declared in signoff's configuration, and
       the liberty check notes the four without Liberty. Not built: the cold
       corners of the characteriser and the kit cells' Liberty
       configuration.
   * - R11
     - ucan_xnfa_1's pins came out inverted through one restore stage,
       because the paper works in negative logic. A sweep of the eight
       product vectors misses every weak 1, since P = 1 is weak from
       (A, W) = (1, 1) and strong from (0, 0).
     - medium
     - Pin polarity and device count are stated. chain_xnfa applies all 64
       (A, W) vectors and the transitions between them, with separate
       outputs and margin rows.
     - chain_xnfa applies A_i = W_i = 1, and the restore fault fails
       spec:chain_xnfa_outputs. The unit tests of the input walk require
       every product flip from and into (1, 1) now. Not built: the
       chain_xnfa bench and the restore fault, with ucan_xnfa_1.
   * - R12
     - A release could never be cut while release 2 rows stay pending, and
       the routed check would break when the first release 2 cell joined the
       cell list.
     - medium
     - Release 1 is reached when no release 1 row is left. A release is cut
       only when the list is empty, because unbuilt cells stay listed. Every
       new cell has a role in the routed block before it joins signoff's cell
       list.
     - The neuron16 unit test, and ``signoff run --release`` at the cut.
       signoff/pending lists every release 2 cell now. Not built: neuron16.

Two suspicions were checked and did not hold. Corners without Liberty give a
note, not a failure. The deleted-inverter and cut-node faults leave a floating
gate that ngspice simulates without crashing, so both can be real catches.
Abutment was counted at 115 junctions for release 1 and 385 for release 2,
under signoff's limit of 500.

Second review
=============

A second review of the plan worked from the plan and the specification only.
Nothing was simulated. Its cases rest on figures already in the plan and on
hand arithmetic, so each rule below still needs its own run before it is
trusted. Severity uses the same scale.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 15 25

   * - id
     - case
     - severity
     - resolution
     - where the rule stands
   * - C1
     - The half keeper can hold a 4T XOR node low when the input net is
       shared or weakly driven. At mos_fs and -40 C, with A = B = 0 and the
       keeper on, a rising A must lift the XOR node through the pass PMOS
       against the keeper. In the plan's probe a 0.42 um pass PMOS lost and
       a 0.84 um one won. One sg13g2_inv_1 (PMOS 1.12 um) feeding two such
       cells gives each about 0.56 um, which in series with 0.84 um is about
       0.34 um, below the width that lost. A NOR2 driver, with two 1.12 um
       PMOS in series, does the same to a single cell.
     - high: the cell as planned fails in an ordinary netlist while its own
       bench passes.
     - ucan_fa14_1 buffers A and B and is drawn. signoff's spec check runs
       the weak bench on its extracted netlist at every corner, with nor4_1
       and nand4_1 on CI and two cells a net, and the margin passes. The
       datasheet's pin count is not written yet.
     - The specification, section Weak bench and ucan_fa14_1: keeper and
       pass pair sized for the weakest kit driver and a stated, enforced
       number of diffusion pins per net, the weak bench run that way at
       every corner, and the pins buffered inside the cell if that fails.
       The kit's sg13g2_nor4_1 (four 1.12 um PMOS in series) is weaker than
       the NOR2 of the case. The same hazard applies, on the falling edge, to
       the XNOR nodes of ucan_xnfa_1.
   * - C2
     - Liberty that keeps only the slowest side states makes hold checks
       optimistic. With a fast state of 50 ps and a slow one of 110 ps,
       Liberty says 110 ps. If hold needs 80 ps, OpenSTA shows 30 ps of slack
       while the real path is 30 ps short.
     - high: STA would sign off a hold failure.
     - Built with the characteriser.
     - The specification, section Characterisation: the full grid also runs
       for every state that is fastest at any screening point, and true
       minimum delays reach hold analysis through separate ``when`` arcs
       that are never merged by maximum. The characteriser gives every
       state that is fastest at any screening point an arc of its own, and
       tests/test_characterise.py checks that such an arc carries that
       state's table and not the maximum.
   * - C3
     - At the skewed corners (sf and fs, 1.08 V, -40 C), which have no
       Liberty, a cell can be slower than any Liberty says and still pass
       every bench. A four-stage chain rated at 5D whose stages each take
       1.2D at fs settles in 4.8D and passes, while a user who closes timing
       at 4.2D from Liberty fails setup by 0.6D.
     - medium: timing holds at the skewed corners only if they happen to be
       no slower than slow_1p08V_m40C.
     - Not built yet.
     - The specification, section Skewed corners, as the skew bench: every
       arc measured at sf_1p08V_m40C and fs_1p08V_m40C, with a delay no
       greater than the slow_1p08V_m40C Liberty value, or Liberty for both
       corners.
   * - C4
     - The chain_xnfa bench alone could exceed the sign-off budget. All
       64 x 63 = 4032 transitions at a rated period of at least 7.75 ns are
       31 us of simulation per corner. At 20 s per simulated us for 28
       devices (R7), six corners cost about 3750 s, or 31 minutes on two
       cores, and the chain has about three times as many devices. signoff
       has 20 minutes and CI 60.
     - medium: an unbudgeted cost.
     - The transition list is fixed by ucan/transitions.py and its count and
       budget are in the specification. The bench is not built.
     - The specification, section chain_xnfa transition list: 133 steps,
       estimated at 186 s on two cores (``python3 -m ucan.transitions``).
       The measured time waits for the bench.

Review of the keeper change
===========================

A schematic probe showed that a minimum half keeper beats the pass PMOS of
ucan_fa14_1 whenever a pin is driven by sg13g2_nor4_1. The plan was changed:
a keeper weaker than one minimum device is a stack of minimum-length devices
or a conditional keeper, and buffering the inputs is the other lever. One
reviewer who had no part in the change checked it with ngspice on the kit's
models.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 20 25

   * - id
     - case
     - severity
     - fix
     - test or run that covers it
   * - K1
     - STA cannot see a keeper's DC load on the driving net. At mos_ss and
       -40 C with sg13g2_nor4_1 driving A, the delay from nor4_1 to the
       reader was 1.04 ns against 0.56 ns for a capacitive load (four-stack
       keeper), 0.83 ns (eight-stack) and 0.74 ns (conditional). A correlate
       bench driven only by sg13g2_inv_1 passes anyway.
     - high
     - The correlate bench drives every diffusion-driving pin from nor4_1
       (rising) and nand4_1 (falling), with two such pins on the net. Input
       pins that drive only gates are preferred.
     - Not built: the correlate bench, and the keeper study's driver slews
       against a capacitive load, with ucan_fa14_1's study. With
       sg13g2_nor4_1 driving CI, A and B to S of ucan_fa14_1 are slower than
       STA reports by more than the correlate limit, because the sum mux
       charges SN through the CI driver.
   * - K2
     - A keeper stack's inner nodes float when it is off, and the XOR's
       NMOS series node sits at a weak 1 with no reader, so a float rule on
       every node fails and the finder and bench cannot agree.
     - high
     - The float, weak and keeper rules apply to nodes that drive a gate.
       Gate-less nodes inside series stacks are stack nodes, checked only
       for charge sharing.
     - tests/test_weak.py runs the finder on a 4T XOR with a keeper stack of
       three: the node is kept, its inner nodes are stack nodes, and nothing
       floats. tests/test_weak_bench.py checks that the finder and the weak
       bench agree on a keeperless 4T XOR and on ucan_fa14_1.
   * - K3
     - With two cells on one nor4_1 net a four-stack keeper failed at mos_ss
       and mos_fs, -40 C, while an eight-stack (30 devices) and a conditional
       keeper (29) passed.
     - medium
     - At most two diffusion-driving pins of any UCAN cells share a net. The
       specification says so, and every netlist that the project makes is
       checked.
     - tests/test_fanout.py passes two pins on a net and refuses three, in
       SPICE and in Verilog. The weak bench puts two cells on every net and
       checks its own netlist the same way. No block netlist exists yet.
   * - K4
     - A conditional keeper cannot be off before the pass device drives. Only
       in-cell inverses of the inputs can gate it, and they release one
       inverter delay late.
     - medium
     - The conditional keeper's fight and its inverters are counted in the
       study.
     - doc/fa14_study.rst counts the conditional keeper's inverter in its 27
       devices, and the weak bench's settle time and margin include its
       fight with nor4_1 and nand4_1 drivers. The study chose a buffered
       cell with fewer devices.
   * - K5
     - ucan_xnfa_1's XNOR keeper has the same fight on the falling edge. A
       0.15 um PMOS keeper failed at mos_sf and -40 C with one nand4_1 per
       net, and a two-PMOS stack failed with two cells on the net.
     - medium
     - ucan_xnfa_1 gets its own keeper study before its layout.
     - Not built: the weak bench on ucan_xnfa_1 at mos_sf and -40 C with
       nand4_1 drivers.

Review of the delay change
==========================

Review measurements found the drawn ucan_fa14_1 2.1 times slower than its
kit composition at mos_tt and 8.4 times at mos_ss -40 C, a four-cell chain
failing a period rated from the hot slow Liberty at both cold corners,
ucan_ha_1 1.42 times slower on S, and a table that depends on a stack node's
history. The plan was changed: cells are chosen by delay first, an
input-gated restore is a candidate, static cells are held to their
composition's delay, tables start settled with their history bounded by a
bench, and a six-input stand-in proves the characterisation budget. One
reviewer who had no part in the change read the requirements, the plan, the
project's files and signoff's help. Nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 20 25

   * - id
     - case
     - severity
     - fix
     - test or run that covers it
   * - D1
     - The budget timed only the characteriser. signoff run with four cells
       at two corners took 549 s on two cores. Arcs at two more corners
       (+360 s), chain_xnfa (+186 s), its fault (+186 s) and a naive history
       walk on ucan_xnfa_1 (+553 s) reach 1,834 s against signoff's 1,200 s,
       before compare, correlate, skew and chain_fa14.
     - high
     - Every issue that adds a cell, corner, bench or fault reports the time
       of each signoff check and projects release 1. The history bench is
       one walk per cell at the least slew and load. The signoff line of the
       budget holds every bench and fault.
     - doc/results.rst, CI time, Four Liberty corners: the CI run of commit
       40d5e77 under ``taskset -c 0,1`` (2,492 s, signoff 1,096 s, each
       check's time), and the projection of release 1 from it, about 205
       minutes against 60, which budget:release1 in signoff/pending lists.
   * - D2
     - The chain period would be frozen from the cell that the delay study
       replaces: about 17.5 ns from the present cell's cold Liberty, against
       about 2.2 ns of settle for a cell that meets 1.25 times the
       composition, so the pass-pair fault would have to slow the chain
       eightfold to be caught.
     - high
     - The period is computed once from the first Liberty at both slow
       corners of the circuit that the chain's cells finally use. The shrink
       is accepted only when the patched chain misses that period.
     - doc/spec.rst, Rated period: 2.35 ns from the Liberty of commit
       e012a96, the first of the input-gated restore (the keeper cell's
       Liberty gave 18.05 ns). chain_fa14's rows pass at six corners and the
       pass_pair_shrunk fault is caught, in ``signoff run signoff/ucan.toml`` on the tree of commit 2c9dd93
       (doc/fa14_study.rst, Chain and Faults).
   * - D3
     - The input-gated restore removes X's only settled weak state, so the
       finder lists no weak node: weak_margin and the chain's margin row lose
       their node, keeper_deleted has nothing to delete, and the cell falls
       under the static delay limit. The old smallest-device rule would still
       pick the keeper cell.
     - medium
     - A cell with no weak node in any settled state takes the static limit.
       The keeper fault becomes a deleted-restore fault, the pass-pair fault
       must fail chain_fa14's output row, and the smallest-device rule is
       replaced by delay first.
     - The delay study (doc/fa14_study.rst) chose by delay. tests/
       test_compare.py holds the static limit for the new CDL, and the
       compare rows of ucan_fa14_1 are at 1.00. The chain's margin row samples
       every gate-driving node, weak or not (tests/test_chain.py). signoff's
       faults check caught restore_deleted on spec:weak_margin and
       pass_pair_shrunk on spec:chain_fa14_outputs in ``signoff run signoff/ucan.toml`` on the tree of commit 2c9dd93.
   * - D4
     - Settled starts contradict one transient carrying both edges. After A
       rises from (0,1,0) the stack node n0 holds 0.59 V with MN2 off, and
       the falling edge that follows takes 350.2 ps against 273.7 ps from
       the operating point.
     - medium
     - One transient carries one edge from the operating point of its side
       state. The characteriser's cost is measured again on that basis.
     - tests/test_fa14_arc_states.py passes on the Liberty of commit 4c451f2
       (288.4 ps in the table against 273.7 and 288.4 ps from the two
       settled side states), and tests/test_settled_start.py holds one edge
       of a hand-made stack case to its settled start. The cost was measured
       again: doc/results.rst, Four corners from settled starts.

Filed reports
=============

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 20 25

   * - id
     - case
     - severity
     - fix
     - test or run that covers it
   * - F1
     - CO pulsed to the rail after every Liberty arc when A rose with
       B = CI = 0: the carry mux took AN before X switched.
     - high
     - Input-gated stacks give the carry's A = B side.
     - settle_ucan_fa14_1, four Liberty corners.
   * - F2
     - Three statements did not hold: ucan_fa14_1 fails the correlate rule,
       ucan_ha_1's S is weaker than drive strength 1, and the crossing that
       the characteriser times was not named.
     - low
     - The documents say so.
     - Documents only; bench:correlate will measure the first.
   * - F3
     - Two fall_transition tables of ucan_fa14_1 at fast_1p32V_m40C were
       5.1 to 5.2% high, after a 45.8 ps step on a 135 ps edge.
     - low
     - Points rerun at a twelfth of their measured edge.
     - step rows, four cells, four Liberty corners.
