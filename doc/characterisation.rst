================
Characterisation
================

Liberty for the UCAN cells comes from our own ngspice runs on the netlists
that ``signoff extract`` writes, so that the tables describe exactly the
circuit that signoff simulates again. ``python3 -m ucan.characterise`` takes
the cells and one corner and writes lib/ucan_CORNER.lib. It reads:

.. list-table::
   :header-rows: 1

   * - input
     - source
   * - logic function of each output
     - the table in ucan/library.py
   * - ports, their order and directions
     - the cell's CDL (``*.PININFO``)
   * - netlist
     - build/extracted/CELL.spice, written by ``signoff extract``
   * - area
     - the SIZE of the cell's LEF
   * - process, VDD and temperature
     - the corner's entry in signoff/ucan.limits.toml
   * - device models
     - the kit's cornerMOSlv.lib, section mos_tt, mos_ss, mos_ff, mos_sf or
       mos_fs

``make liberty`` builds build/lib/ucan_CORNER.lib at typ_1p20V_25C,
slow_1p08V_125C, slow_1p08V_m40C and fast_1p32V_m40C, then the Verilog
models, and ``make views`` copies them to lib/ and cells/CELL/. signoff's
rebuilt check compares the committed files with a fresh build.

The Liberty form (units, thresholds, index, ``when`` arcs, leakage, internal
power, pin capacitance) is the one in the specification, section
Characterisation.

Arcs and side states
====================

For every input pin, each state of the other inputs (a side state) in which
an output follows the pin is one run. The run's sense for that output is
positive when the output follows the pin and negative when it inverts it.
ucan_fa_1 and ucan_fa14_1 have 12 runs, ucan_maj3_1 6, ucan_ha_1 4 and the
six-input stand-in 192.

Runs of one pin whose transients are the same circuit form a class, and only
the first run of a class is simulated. A switch-level solution of the
schematic at both levels of the pin (the solver of ucan/weak.py) gives the
value of every node. Two runs are alike when every node of the
channel-connected groups that the pin can reach, through channels and gates,
and every gate that those groups hold, has the same value in both. The
other nodes are static in both runs and join the moving part through no
channel and no gate, so the transients differ only in which static nodes sit
at which rail. In the stand-in, A0's 32 side states form 8 classes (W0, P1
and P2), because the two other XNORs' inputs matter only through their
products. No two runs of the four cells are alike.

The runs of one input, output and sense form a group, and the group's side
states, as a sum of products, are the ``when`` of one timing arc. Each group
is handled as follows:

1. The first run of every class is simulated on a 3 by 3 screening grid,
   the slew and load indices 0, 3 and 6 of the 7 by 7 grid. Screened points
   are part of the full grid, so they are not run twice.
2. Over the 18 screened values of cell_rise and cell_fall, the fewest runs
   are found whose largest value at every screened value is within 1% of
   the group's largest, and likewise the fewest for the smallest. Runs are
   taken greedily, the one that reaches most of the values still open
   first. These runs take the rest of the grid.
3. The group's arc holds the point-wise maximum over the runs of step 2 for
   the largest, for delays and slews alike. Its ``when`` covers every run of
   their classes.
4. Every run of step 2 for the smallest also gets an arc of its own, whose
   ``when`` is its class and whose tables are its own. These carry the true
   minimum delays into hold analysis and are never merged.
5. The default arc of the input and output, without ``when``, holds the
   point-wise maximum over all runs of both senses, and is non_unate where
   the senses differ.

The 1% tie is what the envelope may lie below the slowest run at a screened
point. It keeps a run that is slowest at one screened value by a hair out of
the full grid. No group of the four cells holds more than two classes, so
every run of theirs still takes the full grid.

Transients
==========

One transient carries one edge of one grid point of one run. It starts from
the operating point of the side state with the pin at its first level, inner
stack nodes included, which is the state that signoff's arcs check
simulates. The pin then ramps to the other level at 0.05 ns and every output
that follows it is measured. The input is a straight ramp whose 20 to 80%
time is the slew index, so the whole ramp lasts slew / 0.6, and every output
carries the grid point's load. Both edges of a point are two transients of
one deck.

An edge that follows its opposite in one transient starts where the first
edge left the floating nodes, which is not the settled state. The earlier
characteriser measured both edges in one transient, and two listed misses
came from it. ucan_fa14_1's A to CO falling at 18.6 ps and 1 fF came out
350.2 ps in the table, while from the operating point it takes 273.7 ps with
B=1 CI=0 and 288.4 ps with B=0 CI=1, because the XOR's stack node n0 still
held 0.59 V from the rise before (tests/test_fa14_arc_states.py). ucan_maj3_1's
1 fF entries of C to X fell 5.4% fast for the same reason (Between grid
points). tests/test_settled_start.py holds the characteriser's edge to a
deck that starts from the operating point, on a hand-made NOR2 whose PMOS
stack node holds 0.47 V after a rise against 0.19 V at its operating point,
and shows that an edge following its opposite differs by more than 5%.

Each window is the ramp plus a settle time of 0.3 ns plus three times the
output's estimated 20 to 80% time, taken as 0.03 ns + 8 ns/pF times the
load, scaled by (1.2 V / VDD)^2. An output must be within 2% of VDD of its
rail at the end of its window, and each crossing must lie inside the window.
Each time is the first crossing of its threshold in the output's direction in
the edge's window, so an output that crosses a threshold twice gets the whole
span.
Each weak node that the finder (ucan/weak.py) reports in the cell's CDL must
be within 2% of VDD of a rail at the end of each window too.

A point that fails is run again, up to five attempts in all. Each retry doubles
the settle time and shortens the step by a tenth, which also moves any time
step that met a ramp breakpoint (ngspice stopped once with "timestep too
small" there). The rest of a run's grid starts at the attempt that its
screened points needed, so a slow cell at a cold corner does not fail each
point once more.

The largest step follows the shortest 20 to 80% time that the point
measures, on any output and either edge. A screened point first runs at a
tenth of the output's estimated 20 to 80% time, within 2 ps and 50 ps. That
estimate, 8 ns/pF at 1.2 V, is two to three times sg13g2_inv_1's own (1.21
ns rising and 0.90 ns falling into 0.3 pF in the kit's typ_1p20V_25C
Liberty). It follows neither the cell's output stage nor the corner's
process and temperature, so it is coarsest where a cell is fastest. The other points first run at a twelfth of the shortest
edge that the run's screened points give there, by linear interpolation in
slew and load, wherever that step is the shorter of the two.

A point whose step was longer than a tenth of its measured shortest edge,
and longer than 2 ps, runs again in the same window at a twelfth of that
edge, but not below 2 ps. The rerun's own edge is a little shorter, and the
twelfth keeps it at ten steps or more. Its figures, energies and charges
included, replace the first run's. A point that still breaks the rule after
three reruns stops the characterisation.

The step follows the output rather than the input, because a slow input
ramp still drives a sharp output edge: ucan_fa_1's S rises in 37.9 ps at
the slowest ramp and least load with A = 0 and CI = 1 (B to S when !A&CI in
lib/ucan_typ_1p20V_25C.lib of commit ebca1ec). Scratch runs outside the project
tried, on that run (B_01) and on A_00, steps that follow the ramp (a tenth
of it or more, over 10 or 20) and ngspice's truncation-error control with a
coarse largest step (trtol 1 and reltol 1e-4, also with newtrunc). Against
the earlier rule of a twentieth of the output's time within 2 and 50 ps,
each was 6 to 73% off in some slew at the slow ramps and least load,
because a linear reading between coarse time points misses a sharp edge.
The accuracy of the present rule is given under Accuracy below.

Accuracy
========

``python3 benches/accuracy.py --cell CELL --run RUN --corner CORNER`` runs
every grid point of one run twice with the characteriser's own decks, once
as the characteriser takes it (the screened points first, the rest at their
predicted steps, and every rerun) and once at a fixed 0.5 ps step, and prints
the worst error of each output's four tables with its point. Both runs use
the same windows and measurements, so only the step differs. The table gives
the runs on the tree of commit ebca1ec, each entry the largest difference
over the 49 points with its (slew, load) indices.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - output
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - ucan_fa_1 B_01
     - typ_1p20V_25C
     - CO
     - 0.28% (0, 3)
     - 0.34% (0, 3)
     - 0.26% (0, 0)
     - 0.27% (5, 3)
   * - ucan_fa_1 B_01
     - typ_1p20V_25C
     - S
     - 0.31% (0, 5)
     - 0.32% (4, 5)
     - 0.36% (4, 0)
     - 0.28% (6, 1)
   * - ucan_fa14_1 B_10
     - fast_1p32V_m40C
     - CO
     - 0.49% (1, 6)
     - 1.16% (2, 6)
     - 0.24% (2, 0)
     - 0.26% (4, 0)
   * - ucan_fa14_1 B_10
     - fast_1p32V_m40C
     - S
     - 0.97% (3, 6)
     - 0.87% (1, 6)
     - 0.76% (2, 0)
     - 0.25% (5, 2)
   * - xnfa_standin A0_10001
     - typ_1p20V_25C
     - CO
     - 0.71% (3, 5)
     - 0.82% (3, 5)
     - 0.30% (5, 0)
     - 0.21% (2, 1)
   * - xnfa_standin A0_10001
     - typ_1p20V_25C
     - S
     - 1.03% (3, 5)
     - 0.99% (0, 5)
     - 0.24% (5, 0)
     - 0.23% (5, 0)

Every point of the three runs is within 1.2% of the fine step, inside the 5%
or 2 ps of signoff's arcs check. The largest errors are delays at the two
largest loads, where the edges are long enough that the 50 ps bound holds
and no point runs again. The runs took 49.4, 63.0 and 112.0 s of ngspice as
the characteriser takes them, and 785, 733 and 1400 s at 0.5 ps. Under the
first step alone, ucan_fa14_1 B_10 had been 5.20% high in S's
fall_transition at (6, 3), 142.27 against 135.23 ps. A largest step of 100
ps had put the stand-in's S fall delay 4.95% off at 0.6408 ns and 0.108 pF,
because the internal stages of a multi-stage cell switch fast whatever the
load, so the bound stays at 50 ps.

Step bench
==========

``python3 benches/step.py --cell CELL --corner CORNER`` holds the cell's
Liberty to the characteriser's own transients at a step that no longer
moves them. It simulates every side-state class of the cell at the middle
load (64.8 fF) and at the fastest and the slowest slew (0.0186 and 2.5074
ns), in the characteriser's decks and windows, at a largest step of a
twentieth of the shortest 20 to 80% time in any of the cell's tables at that
point. Every entry of every table at those two points is compared with the
largest value over the classes that its ``when`` and sense cover, or over
every class of the pin for the default arc. The figure step_error is the
worst error over its bound of 5% or 2 ps, whichever is looser, and the rows
step_CELL hold it to 1.0 at the four Liberty corners.

The middle load is where the first step is longest against the edge,
because the 50 ps bound shortens it at the larger loads. The other 47 points
of each table are not simulated by the bench.

The table gives step_error on the extracted netlists of the tree of commit
ebca1ec, against the Liberty of commit 199ecf2, which ran every point at its
first step only, and against that commit's own Liberty (``make step``).

.. list-table::
   :header-rows: 1

   * - cell
     - Liberty
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - ucan_maj3_1
     - 199ecf2
     - 0.429
     - 0.121
     - 0.152
     - 0.727
   * - ucan_maj3_1
     - ebca1ec
     - 0.056
     - 0.047
     - 0.041
     - 0.065
   * - ucan_fa_1
     - 199ecf2
     - 0.427
     - 0.143
     - 0.133
     - 0.726
   * - ucan_fa_1
     - ebca1ec
     - 0.057
     - 0.044
     - 0.045
     - 0.057
   * - ucan_fa14_1
     - 199ecf2
     - 0.486
     - 0.248
     - 0.221
     - 1.026
   * - ucan_fa14_1
     - ebca1ec
     - 0.139
     - 0.111
     - 0.075
     - 0.145
   * - ucan_ha_1
     - 199ecf2
     - 0.398
     - 0.131
     - 0.133
     - 0.736
   * - ucan_ha_1
     - ebca1ec
     - 0.054
     - 0.048
     - 0.041
     - 0.053

On the Liberty of commit 199ecf2 two entries of ucan_fa14_1 at
fast_1p32V_m40C and 2.5074 ns were past the bound. B to S fall_transition
with A = 1 and CI = 0 read 142.27 ps against 135.33 ps (+5.13%), and A to S
fall_transition with B = 1 and CI = 0 read 141.25 ps against 134.51 ps
(+5.01%). The first step there was 45.8 ps, about a third of the edge. The
Liberty of commit ebca1ec reads 135.48 and 134.78 ps.

tests/test_step.py holds the bench's reference for the first of those
entries at typ_1p20V_25C to a deck of its own at a fixed 0.5 ps step, within
0.5%.

Between grid points
===================

A timing tool reads a table at any slew and load inside the index, and
OpenSTA interpolates bilinearly between the four surrounding entries. The
index is the kit's and the specification fixes it, so the error between grid
points is the error of the entries plus the curvature of the function
between them.

A review draw of 40 random off-grid points at typ_1p20V_25C, each simulated
with a straight ramp on the extracted netlist at the slowest side state of its
``when``, gave a median error of -1.0%. One point was past the 5% of
signoff's arcs check: ucan_maj3_1 C to X, default arc, fall_transition at
1.14 ns and 3.5 fF. tests/test_offgrid.py reads that point from the committed
Liberty and simulates it from the operating point with C high, at both side
states.

The figures below are from the Liberty of commit 528fbcd. Every simulation
uses the deck of tests/test_offgrid.py, a straight ramp whose 20 to 80% time
is the slew (so it lasts slew / 0.6) and a 1 ps step, except the column of
the characteriser's transient, in which C first rises and then falls after
the characteriser's settle time, at its step. Times are in ps.

.. list-table::
   :header-rows: 1

   * - slew (ns), load (fF)
     - table
     - settled, A=0 B=1
     - settled, A=1 B=0
     - characteriser's transient, A=0 B=1
     - table against settled
   * - 0.6408, 1
     - 45.3
     - 47.9
     - 38.5
     - 45.3
     - -5.4%
   * - 0.6408, 23.4
     - 98.2
     - 97.8
     - 93.0
     - 98.2
     - +0.4%
   * - 1.263, 1
     - 60.9
     - 64.3
     - 52.2
     - 60.9
     - -5.3%
   * - 1.263, 23.4
     - 112.0
     - 111.4
     - 103.7
     - 112.0
     - +0.5%
   * - 1.14, 3.5
     - 63.6 (bilinear)
     - 68.0
     - 57.4
     - 65.9
     - -6.4%

The characteriser's transient reproduces every grid entry, so the entries
are what that transient measures. From a settled start the two 1 fF entries
are 5.3 to 5.4% fast, and the entries at 23.4 fF are within 0.5%. With A=0
and B=1 the node p1 between the PMOS of B and of A hangs on cn through A's
PMOS. After C rises in the same transient, p1 follows cn down only to 0.38 V
and then leaks away slowly, while the operating point puts it at 0.19 V. cn
then has less charge to move, so it rises faster (262 against 267 ps, 20 to
80%) and X falls faster. A settle time of 5, 20 and 100 ns before the fall
moves the entry at 0.6408 ns and 1 fF to 45.8, 46.4 and 47.0 ps, towards the
47.9 ps of the settled start.

The curvature was measured by a sweep of the settled A=0 B=1 edge along the
load at 1.14 ns (1 to 23.4 fF in 2.24 fF steps, and 3.5 fF) and along the
slew at 3.5 fF (0.6408 to 1.263 ns in tenths, and 1.14 ns), each against the
straight line between its end points.

.. list-table::
   :header-rows: 1

   * - sweep
     - largest gap to the straight line
     - at 1.14 ns, 3.5 fF
   * - load, at 1.14 ns
     - -1.8% (3.2 to 3.5 fF)
     - -1.8%
   * - slew, at 3.5 fF
     - -1.1% (0.89 to 1.01 ns)
     - -0.6%

The fall time rises steeply with load below a few fF and then straightens, so
the line between 1 and 23.4 fF lies below it. The error at the point splits
as follows.

.. list-table::
   :header-rows: 1

   * - fall_transition at 1.14 ns and 3.5 fF
     - ps
     - against settled
   * - simulated from a settled start, A=0 B=1
     - 68.0
     -
   * - bilinear over the four settled grid values
     - 66.4
     - -2.3%
   * - the characteriser's transient at the point itself
     - 65.9
     - -3.0%
   * - bilinear over the committed table (OpenSTA's report_dcalc gives the same)
     - 63.6
     - -6.4%

The cause is where the edge starts, not the grid and not the ramp. The
entries are fast at light load because the characteriser's falling edge
follows a rising one, so p1 holds charge from the state before. This is the
same fault as ucan_fa14_1's A to CO falling under Transients. The curvature
alone costs 2.3%, within the bound. The ramp and its 20 to 80% to full-ramp
conversion are the same in the characteriser and in the test, and a ramp
start at 1 ns instead of 0.1 ns or a step of 0.5 or 2 ps changed the settled
figure by less than 0.03 ps.

At slow_1p08V_125C the same point is -4.4% from the Liberty of the same
commit (88.6 against 92.7 ps), the 1 fF entries are 4.3% fast, and the
settled grid values would give -1.0%.

With every edge from its settled start (Transients), the Liberty of commit
4c451f2 gives 66.7 ps at the point against 68.0 ps simulated (-1.9%),
close to the curvature alone, and the test passes. The same Liberty holds
ucan_fa14_1's A to CO fall at 18.6 ps and 1 fF at 288.4 ps, the slower of
its two settled side states (273.7 and 288.4 ps), and
tests/test_fa14_arc_states.py passes too.

Power and capacitance
=====================

- Leakage is the static power from every source, from an operating point in
  each input state. It includes the inputs held at VDD, because their gate
  leakage was up to 100 pW of 170 pW (ucan_maj3_1 with every input high at
  typ_1p20V_25C). ``cell_leakage_power`` is the mean over the states.
- Internal energy of an edge is the energy from the VDD supply over its
  window, less the supply's leakage over the window and less C x VDD^2 for
  each output whose load the edge charges. Where two outputs switch on one
  edge, each is given half.
- Pin capacitance is the charge from the input's source over one edge,
  divided by VDD, at slew 0.3294 ns and load 0.001 pF, taken as the largest
  over the pin's side states. ``capacitance`` is the larger of the rise and
  fall values.

Workers
=======

A pool of workers, one for each CPU that the process may use (two under
``taskset -c 0,1``, or ``--jobs``), runs the batches side by side. Each worker
has its own folder under build/characterise/CORNER/ with a .spiceinit that
loads the kit's PSP models. Every deck sets ``.options num_threads=1``,
because ngspice otherwise starts two OpenMP threads per run. A batch is up
to 20 grid points of one run, so the models load once per batch, and
sources and loads change between points by ``alter``.

Verilog models
==============

``python3 -m ucan.verilog`` writes cells/CELL/CELL.v from the function and
the typical Liberty. Each specify path is the default arc's cell_rise and
cell_fall at slew index 1 and load index 1 (0.0966 ns and 0.0234 pF).

Checks
======

signoff's liberty check reads the Liberty with OpenSTA and Yosys and compares
it with the other views. Its arcs check simulates every table at one grid
point, and pin capacitance, leakage and energy within a factor of 1.35. The
unit tests cover what signoff does not simulate or bounds loosely: the
point-wise maximum and the choice of states, the crossing times and settle
limit, the sharing of energy, which table entry each specify delay is,
max_capacitance, a missing or garbled netlist and a failed or silent
ngspice run (each stops the characteriser with no Liberty left), the tie of
the screening cover just either side of 1%, and, by a second simulation
written apart from the characteriser, the leakage of one state and the
energy of one event of ucan_ha_1 and the settled start of one edge of the
hand-made stack case.

Stand-in for ucan_xnfa_1
========================

We measure the characteriser's cost at release-1 scale before ucan_xnfa_1 is
drawn, on a six-input stand-in with its function. The stand-in, xnfa_standin,
joins three extracted sg13g2_xnor2_1 and the extracted ucan_fa_1 as one
subcircuit. Each XNOR forms one product P_i = !(A_i ^ W_i), and the adder
sums the three, so S = P0 ^ P1 ^ P2 and CO = maj(P0, P1, P2). Its ports are
CO S A0 W0 A1 W1 A2 W2 VDD VSS, and it has 58 devices and no weak node.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - nets on its pins
   * - XP0, XP1, XP2
     - sg13g2_xnor2_1
     - Y = P_i, A = A_i, B = W_i
   * - XFA
     - ucan_fa_1
     - A = P0, B = P1, CI = P2, S = S, CO = CO

``make standin`` runs benches/xnfa_standin.py, which writes three files:

- build/extracted/xnfa_standin.spice holds both extracted subcircuits as
  ``signoff extract`` wrote them and the joining subcircuit. The
  characteriser includes it as it does a cell's extracted netlist.
- build/standin/xnfa_standin.cdl is a flat schematic made from the kit's CDL
  of sg13g2_xnor2_1 and cells/ucan_fa_1/ucan_fa_1.cdl. Inner nets and devices
  carry their instance path (XP0.net1, MXP0.MP4), because ucan/cdl.py reads
  no subcircuit instances. ``library.load`` takes the stand-in's pins from it,
  and the weak-node finder reads it.
- build/standin/xnfa_standin.area holds the sum of the parts' LEF areas
  (74.3904 um2), which is the stand-in's Liberty area.

The stand-in is a measurement fixture and not a library cell. It has no LEF,
its Liberty is not shipped, and it is not in signoff's cell list. Its function
is kept in the FIXTURES table of ucan/library.py, apart from the cells.
tests/test_standin.py checks the joined netlist against that function from an
operating point in each of the 64 input states.
