=======
Results
=======

Cell widths
===========

Each UCAN cell is compared with the nearest composition of kit cells that
gives the same function. Widths are in 0.48 um sites of the 3.78 um row. The
table below was printed by ``make widths`` (``python3 -m ucan.widths``, which
reads the committed LEF of each cell and the kit's LEF). signoff's lvs check
reports the same areas (``ucan_maj3_1.area_um2=14.515``,
``ucan_fa_1.area_um2=30.845``, ``ucan_fa14_1.area_um2=39.917`` and
``ucan_ha_1.area_um2=19.958`` in ``signoff run signoff/ucan.toml``), and each
aim is bound by a goal in signoff/ucan.limits.toml. ucan_fa14_1 misses its
aim of 12 sites by 10, and its goal stays open in signoff/pending
(doc/fa14_study.rst, Layout). ucan_ha_1 grew from 10 to 11 sites when its S
path became two stages, so that it is no slower than its composition, and
its goal of 10 sites stays open too (doc/layout_rules.rst, ucan_ha_1). The
other two cells meet theirs.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - um2
     - aim (sites)
     - kit composition
     - sites
     - um2
   * - ucan_maj3_1
     - 8
     - 14.52
     - 8 (met)
     - 2 nand2_1, 1 o21ai_1
     - 13
     - 23.59
   * - ucan_fa_1
     - 17
     - 30.84
     - 17 (met)
     - 2 xor2_1, 1 a22oi_1, 1 inv_1
     - 25
     - 45.36
   * - ucan_fa14_1
     - 22
     - 39.92
     - 12 (missed)
     - 2 xor2_1, 1 a22oi_1, 1 inv_1
     - 25
     - 45.36
   * - ucan_ha_1
     - 11
     - 19.96
     - 10 (missed)
     - 1 xor2_1, 1 and2_1
     - 13
     - 23.59

Against the kit compositions
============================

Reproduction on the landed cells
--------------------------------

Before ucan_ha_1 and ucan_fa_1 were changed, the compare bench was run on the
cells as they had landed (commit bd7d87c, ``make compare`` at typ_1p20V_25C
only) as a second measurement of an earlier review's table, which had used
the same method. Ratios are the cell's over the composition's. Every figure
lies within 2.5% of the review's, and the worst is ucan_maj3_1's delay.
Leakage here is the loaded figure, which the review's fixture also gave.
Without the loads ucan_maj3_1 and ucan_fa_1 come to 0.665 and 0.623 of their
compositions.

.. list-table::
   :header-rows: 1

   * - cell
     - area, review
     - area, bench
     - worst delay, review
     - worst delay, bench
     - charge, review
     - charge, bench
     - leakage, review
     - leakage, bench
   * - ucan_maj3_1
     - 0.62
     - 0.615
     - 0.78
     - 0.761
     - 0.86
     - 0.856
     - 0.73
     - 0.726
   * - ucan_fa_1, S
     - 0.68
     - 0.680
     - 1.03
     - 1.037
     - 0.88
     - 0.880
     - 0.69
     - 0.691
   * - ucan_fa_1, CO
     -
     -
     - 0.84
     - 0.840
     -
     -
     -
     -
   * - ucan_ha_1, S
     - 0.77
     - 0.769
     - 1.42
     - 1.429
     - 1.15
     - 1.148
     - 0.97
     - 0.969
   * - ucan_ha_1, CO
     -
     -
     - 1.32
     - 1.312
     -
     -
     -
     -
   * - ucan_fa14_1, S
     - 0.80
     - 0.800
     - 2.07
     - 2.075
     - 1.41
     - 1.400
     - 0.97
     - 0.970

The same bench at slow_1p08V_m40C gave ucan_fa14_1's S 8.354 times the
composition (3,637 ps against 435 ps), where the review had 8.35.

The bench's delay of ucan_ha_1's S on A rising with B low, and its charge per
transition, were also compared with a deck written apart from it
(tests/test_compare.py), which writes its own instances of the cell, its drivers and loads
and walks the eight one-input changes in another order. On commit 2a1a57c
the delay was 108.29 ps in both and the charge 21.414 against 21.417 fC. On
the 11-site ucan_ha_1 (commit 528fbcd) they were 128.457 against 128.457 ps
and 19.889 against 19.744 fC, and the falling edge took 125.72 ps. The test
holds the delay within 0.5% and the charge within 3%, and requires the
falling edge to differ from the rising one by more than 1%, so that a
swapped edge would be seen. It first required 5% there, with 2% on the
delay, which the new cell's edges (2.1% apart) no longer allowed.
It also holds the unloaded leakage within 2% of four operating points with
ideal sources on the pins, averaged in the test, and the areas to whole
sites of 0.48 by 3.78 um.

Present cells
-------------

ucan_fa_1's carry stage and sum PMOS were widened, and ucan_ha_1 became a
NOR2 into an AOI21 for S and a NAND2 into an inverter for CO, drawn in 11
sites with two Metal2 links, both in doc/layout_rules.rst. The table below
is the compare bench in ``signoff run signoff/ucan.toml`` on commit 7c75735
(typ_1p20V_25C and slow_1p08V_125C, the corners of the spec rows), with
``python3 benches/compare.py --corner slow_1p08V_m40C`` on the same tree
for all but ucan_fa14_1, whose -40 C figure is the reproduction run's above.
ucan_ha_1's rows come from the same commands on commit 83ef03e, after it
was drawn in 11 sites. Ratios are
the cell's over the composition's. Charge and leakage are at
typ_1p20V_25C, leakage loaded and, in parentheses, unloaded.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - worst delay, typ
     - slow 125 C
     - slow -40 C
     - charge per transition
     - leakage
   * - ucan_maj3_1
     - 0.615
     - 0.760
     - 0.764
     - 0.792
     - 0.856
     - 0.726 (0.665)
   * - ucan_fa_1, S
     - 0.680
     - 0.924
     - 0.940
     - 0.950
     - 0.891
     - 0.752 (0.697)
   * - ucan_fa_1, CO
     -
     - 0.704
     - 0.704
     - 0.706
     -
     -
   * - ucan_ha_1, S
     - 0.846
     - 0.982
     - 0.979
     - 0.984
     - 1.067
     - 1.037 (1.048)
   * - ucan_ha_1, CO
     -
     - 0.965
     - 0.963
     - 0.967
     -
     -
   * - ucan_fa14_1, S
     - 0.800
     - 2.075
     - 2.060
     - 8.354
     - 1.401
     - 0.970 (0.963)
   * - ucan_fa14_1, CO
     -
     - 2.078
     - 2.033
     -
     -
     -

The absolute figures at typ_1p20V_25C, cell against composition:

.. list-table::
   :header-rows: 1

   * - cell
     - worst delay (ps) and arc
     - composition (ps) and arc
     - charge (fC)
     - leakage (nW)
     - area (um2)
   * - ucan_maj3_1, X
     - 126.2, A fall (B=0 C=1)
     - 165.9, A fall (B=0 C=1)
     - 6.99 against 8.17
     - 0.196 against 0.270
     - 14.52 against 23.59
   * - ucan_fa_1, S
     - 250.1, B rise (A=0 CI=1)
     - 270.8, B rise (A=0 CI=0)
     - 22.73 against 25.52
     - 0.405 against 0.539
     - 30.84 against 45.36
   * - ucan_fa_1, CO
     - 174.0, A fall (B=0 CI=1)
     - 247.1, A rise (B=0 CI=1)
     -
     -
     -
   * - ucan_ha_1, S
     - 130.6, B rise (A=0)
     - 133.0, B rise (A=0)
     - 19.89 against 18.65
     - 0.329 against 0.317
     - 19.96 against 23.59
   * - ucan_ha_1, CO
     - 99.0, B rise (A=1)
     - 102.7, B rise (A=1)
     -
     -
     -
   * - ucan_fa14_1, S
     - 561.8, A rise (B=0 CI=1)
     - 270.8, B rise (A=0 CI=0)
     - 35.73 against 25.52
     - 0.523 against 0.539
     - 36.29 against 45.36
   * - ucan_fa14_1, CO
     - 513.4, B fall (A=1 CI=0)
     - 247.1, A rise (B=0 CI=1)
     -
     -
     -

Every static cell is now at least as fast as its composition at every corner
with Liberty, and at slow_1p08V_m40C too. ucan_ha_1 pays for it with 7% more
charge per transition and 1 to 7% more leakage than its composition, and
with one site over its aim. ucan_fa14_1's rows above are the keeper circuit's.

ucan_fa14_1 with the input-gated restore
----------------------------------------

The delay study (doc/fa14_study.rst) replaced the keeper with an input-gated
restore, so the finder lists no weak node and the cell takes the static
limit of 1.00. Its carry takes the A = B side from input-gated stacks, which
hold CO while A or B leaves that state. The compare bench in the timed CI
run (CI time, ucan_fa14_1 with carry stacks, below) gave, cell over
composition:

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - S, worst delay
     - 0.991 (268.3 against 270.8 ps)
     - 1.033
     - 1.076
     - 1.007
   * - CO, worst delay
     - 1.075 (265.7 against 247.1 ps)
     - 1.086
     - 1.117
     - 1.047
   * - charge per transition
     - 1.045
     - 1.051
     - 1.068
     - 1.032
   * - leakage, loaded
     - 0.951
     - 0.989
     - 0.756
     - 0.898

The area is 0.880 of the composition's (22 sites against 25). The keeper
cell was 2.07 and 2.08 times slower at typ_1p20V_25C and 8.35 and 8.74 at
slow_1p08V_m40C, so the new cell is within 1.25 at every corner but misses
the static limit by up to 7.6% on S and 11.7% on CO, which signoff/pending
lists with its cause (doc/fa14_study.rst, Layout).

ucan_ha_1 was first drawn in 12 sites with Metal1 only, in three diffusion
strips (commit 7c75735). It gave S 0.977, 0.975 and 0.980 and CO 0.967, 0.966
and 0.970 at the three corners, 1.036 of the charge and 0.923 of the area.
The 11-site cell is 0.5% slower on S, 0.2% faster on CO, and 3% dearer in
charge, because NR crosses the cell. We keep the 11-site cell, the smallest
width at which both outputs stay under the composition, with its two Metal2
links under an OBS, because no order with a single break can be wired in
Metal1 alone.

Characterisation time
=====================

``CI=true bash .ci/run`` on a fresh clone of commit 43455e0 under
``taskset -c 0,1``, with an empty HOME. The characteriser ran two workers,
one ngspice thread each, and printed the following (seconds of ngspice are
summed over both workers).

.. list-table::
   :header-rows: 1

   * - cell
     - side states
     - transients per corner
     - ngspice s, typ_1p20V_25C
     - ngspice s, slow_1p08V_125C
   * - ucan_maj3_1
     - 6
     - 294
     - 64.0
     - 54.6
   * - ucan_fa_1
     - 12
     - 588
     - 267.9
     - 252.0
   * - ucan_ha_1
     - 4
     - 196
     - 44.8
     - 46.4
   * - wall time on two workers
     -
     - 1078
     - 191.2
     - 179.7

The step ``make liberty`` took 372 s, Verilog included. The specification
gives characterisation 25 minutes for five cells and the kit cells at four
corners, which is about 12 minutes for two corners of five cells, or 7.2
minutes for three. The run took 6.2 minutes, inside that share.

ucan_fa_1 costs 0.45 s of ngspice per transient, and the two smaller cells
0.2 s. Half of ucan_fa_1's time steps fall on the least load (1 fF), where
the 2 ps step runs through the whole of a slow input ramp, and 18% on the
single point of the slowest ramp and least load.

Scaled to release 1, the projection misses the line. These are estimates
from the figures above, not runs:

- ucan_fa14_1 has the 12 side states of ucan_fa_1 and fewer devices, so it
  was taken at ucan_fa_1's 260 s per corner.
- ucan_xnfa_1 has six inputs, 32 side states for each, 192 runs and 1,728
  screening transients. Its groups of S hold 16 states and those of CO 8.
  If two to sixteen states in a group are slowest or fastest somewhere, the
  full grid adds 1,000 to 7,700 transients. At about 0.9 s each, for twice
  ucan_fa_1's devices, that is 2,500 to 8,500 s per corner.
- The kit cells that the blocks and compositions use, about eight small
  cells, were taken at 320 s per corner.

Release 1 then needs 3,400 to 9,400 s of ngspice per corner, or 114 to 314
minutes at four corners on two workers, against 25. ucan_xnfa_1 is most of
it. The allowed 5 by 5 grid, which roughly halves the full grid, still
leaves at least three times the line. A cheaper transient at the least load
and slow ramps, and fewer screened points for wide cells, are the levers
left, and the characteriser's own budget row stays open
(part:characteriser in signoff/pending).

Four corners from settled starts
--------------------------------

With one edge a transient from its settled start, the step rule of a tenth
of the output's estimated edge within 2 and 50 ps, alike side states
simulated once and the 1% screening cover (doc/characterisation.rst), the
step ``make liberty`` of ``CI=true bash .ci/run`` on a fresh clone of commit
40d5e77 under ``taskset -c 0,1`` printed the figures below. Seconds of
ngspice are summed over both workers, and the last row is the wall time of
each corner.

.. list-table::
   :header-rows: 1

   * - cell
     - classes, full grid
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - ucan_maj3_1
     - 6, 6
     - 34.2
     - 35.0
     - 32.3
     - 40.2
   * - ucan_fa_1
     - 12, 12
     - 151.1
     - 147.2
     - 142.5
     - 172.6
   * - ucan_fa14_1
     - 12, 10
     - 144.3
     - 149.2
     - 541.2
     - 148.9
   * - ucan_ha_1
     - 4, 4
     - 25.8
     - 27.0
     - 33.9
     - 34.9
   * - wall, two workers
     -
     - 180.1
     - 181.3
     - 379.9
     - 201.2

The four cells took 942 s (15.7 minutes) at four corners on two cores.
ucan_fa_1 costs 0.13 s of ngspice per transient of one edge at
typ_1p20V_25C, against 0.23 s for each edge of the two-edge transient
before (267.9 s for 588 transients in the run of 43455e0). ucan_fa14_1 at
slow_1p08V_m40C costs 3.6 times its other corners, because its kept node
settles in up to 3.4 ns and its points need longer windows.

The six-input stand-in for ucan_xnfa_1 (``make standin-liberty``, tree of
commit 768c64b) was characterised by the same code, each corner under
``taskset`` on two cores of its own while other jobs used the rest of the
machine. Its 192 side states form 48 classes, and every class was the
slowest or the fastest of a group at some screened point, so all 48 took
the full grid.

.. list-table::
   :header-rows: 1

   * - corner
     - transients
     - ngspice s
     - wall s, two workers
   * - typ_1p20V_25C
     - 4,704
     - 1,574
     - 804
   * - slow_1p08V_125C
     - 4,828
     - 2,304
     - 1,166
   * - slow_1p08V_m40C
     - 4,848
     - 2,315
     - 1,174
   * - fast_1p32V_m40C
     - 4,704
     - 1,638
     - 832

The stand-in took 3,976 s (66.3 minutes) at four corners. With the four
cells, release 1 took 82.0 minutes on two cores before the kit cells'
Liberty, against the specification's 25, 3.3 times the line. The stand-in
costs 0.33 to 0.48 s of ngspice a transient, 2.6 to 3.7 times ucan_fa_1,
for twice its devices, and its 48 full grids are 4 times ucan_fa_1's
transients. The slow_1p08V_125C run shared its cores with another
characterisation for its first minutes. The characteriser's budget row stays
open (part:characteriser in signoff/pending), with what was tried:

- One edge a transient from the settled start costs about what one
  transient of both edges did, because each is half as long.
- The step rule of a tenth of the output's edge within 2 and 50 ps cut
  ucan_fa_1 from 0.23 to 0.13 s of ngspice an edge, inside 2% of a 0.5 ps
  step (doc/characterisation.rst, Accuracy).
- Alike side states cut the stand-in from 192 runs to 48 classes. The 1%
  cover left 10 of ucan_fa14_1's 12 runs on the full grid, and none of the
  stand-in's.
- A coarse step through slow ramps, and ngspice's truncation-error control
  with a coarse largest step, missed sharp output edges by 6 to 73%.

CI time
=======

``CI=true bash .ci/run`` on a fresh clone of commit 4c1459a, with an empty
HOME, once on all cores of the machine and once under ``taskset -c 0,1``. Times are wall seconds as the script and ``make check``
print them.

.. list-table::
   :header-rows: 1

   * - step
     - all cores
     - two cores
   * - install (apt, venv, pip)
     - 13
     - 11
   * - layout and LEF, three cells
     - 1
     - 1
   * - template comparison
     - 0
     - 1
   * - unit tests (122)
     - 7
     - 6
   * - signoff run
     - 28
     - 105
   * - total
     - 49
     - 124

Of the two-core signoff run, logic took 104 s, abutment 40 s and drc 30 s,
partly side by side.

With the characteriser, the same command on a fresh clone of commit 43455e0
under ``taskset -c 0,1`` took the times below. Of its signoff run, logic
took 122 s and arcs 112 s, side by side with drc and abutment.

.. list-table::
   :header-rows: 1

   * - step
     - two cores
   * - install (apt, venv, pip)
     - 17
   * - layout, LEF and extraction, three cells
     - 7
   * - Liberty at two corners and Verilog
     - 372
   * - template comparison
     - 0
   * - unit tests (286)
     - 17
   * - signoff run
     - 124
   * - total
     - 537

With ucan_fa14_1 drawn and characterised, neuron16 through ORFS, and the
faults check, the same command on a fresh clone of commit 3ace9cd under
``taskset -c 0,1`` exited 0 after 1531 s. Its signoff run reported 12 checks
passed, arcs and goals open, and faults 2 of 2. Of that run, logic took
312 s and arcs 316 s, side by side with the rest.

.. list-table::
   :header-rows: 1

   * - step
     - two cores
   * - install (apt, venv, pip)
     - 17
   * - layout, LEF and extraction, four cells
     - 11
   * - Liberty at two corners and Verilog
     - 705
   * - neuron16 through ORFS
     - 294
   * - template comparison
     - 0
   * - unit tests (376)
     - 45
   * - signoff run
     - 459
   * - total
     - 1531

ucan_fa14_1 took 288.3 s of ngspice at typ_1p20V_25C and 284.4 s at
slow_1p08V_125C, about as much as ucan_fa_1 (296.5 s and 298.2 s), and each
corner took 352 s on two workers. The weak bench no longer runs on the
schematic in ``make check``, because signoff's spec check runs it on the
extracted netlist.

With the compare bench at two corners, the resized ucan_fa_1 and the 11-site
ucan_ha_1, ``CI=true bash .ci/run`` on a fresh clone of commit 58ccf94 under
``taskset -c 0,1``, with an empty HOME, exited 0 after 1929 s. poppler-utils
was still installed on the machine during that run, though nothing in the
project calls it any more. Its signoff run reported 11 checks passed,
arcs, spec and goals open on listed rows only, and faults 2 of 2.

.. list-table::
   :header-rows: 1

   * - step
     - two cores
   * - install (venv, pip)
     - 15
   * - layout, LEF and extraction, four cells and six kit cells
     - 22
   * - Liberty at two corners and Verilog
     - 709
   * - neuron16 through ORFS
     - 381
   * - template comparison
     - 1
   * - unit tests (409, 1 listed miss)
     - 98
   * - signoff run
     - 703
   * - total
     - 1929

Each signoff check's time, as the run printed it (the checks run side by
side, so the times overlap):

.. list-table::
   :header-rows: 1

   * - check
     - seconds
   * - lef, original, liberty, rebuilt, pex, lvs
     - 1, 1, 4, 5, 6, 6
   * - drc
     - 46
   * - abutment
     - 91
   * - routed
     - 113
   * - spec (weak bench at six corners, compare bench for four cells at two)
     - 472
   * - arcs
     - 528
   * - logic
     - 533
   * - goals
     - 0
   * - faults
     - 168

The compare bench costs about 35 to 110 s of two ngspice processes for each
cell and corner on this machine's free cores (ucan_maj3_1 34 s, ucan_fa14_1
about 100 s at typ_1p20V_25C, in the runs of Against the kit compositions).
For release 1 we estimate, without a run, that its two more Liberty corners
double that, and that ucan_xnfa_1, with six inputs and 192 sensitising arcs
on each edge for S, adds several times ucan_fa_1's cost, so the spec check
grows from 472 s toward 1,000 to 1,500 s on two cores. The whole run is now
32 minutes of the 60.

The budget for release 1 is 60 minutes on two cores.

Four Liberty corners
--------------------

With Liberty at four corners, the history bench and the compare rows at the
four corners, ``CI=true bash .ci/run`` on a fresh clone of commit 40d5e77
under ``taskset -c 0,1``, with an empty HOME and no poppler-utils on the
machine, exited 0 after 2,492 s (41.5 minutes). Its last line was
``SIGNOFF OPEN ucan (not signed off): 12 passed; open: spec, goals; not
applicable: lock``, and the unit tests reported 457 passed.

.. list-table::
   :header-rows: 1

   * - step
     - two cores, s
   * - install (venv, pip)
     - 12
   * - layout, LEF and extraction
     - 19
   * - Liberty at four corners and Verilog
     - 945
   * - neuron16 through ORFS
     - 298
   * - template comparison
     - 0
   * - unit tests (457)
     - 122
   * - signoff run
     - 1,096
   * - total
     - 2,492

The signoff checks ran side by side, and each took the time below.

.. list-table::
   :header-rows: 1

   * - check
     - seconds
   * - lef, original, liberty, lvs, pex, rebuilt
     - 1, 1, 6, 6, 6, 7
   * - drc
     - 93
   * - routed
     - 108
   * - abutment
     - 146
   * - logic (six corners)
     - 560
   * - arcs (four corners, 1,499 items)
     - 845
   * - spec (weak bench at six corners, compare and history benches for
       four cells at four)
     - 930
   * - goals
     - 0
   * - faults
     - 165

Within the spec check, from the times of the bench runs' files, the compare
bench took 1,127 s summed over its 16 runs (ucan_fa_1 358 s), the history
bench 329 s (ucan_fa_1 99 s) and the weak bench 367 s, so the check's wall
time was about half their sum on two cores.

Release 1 projects to about 205 minutes on two cores against the 60 of the
specification, 3.4 times the line (budget:release1 in signoff/pending).
These are estimates from the runs above, not runs.

.. list-table::
   :header-rows: 1

   * - part
     - minutes
     - from
   * - install, layout, neuron16, unit tests
     - 8
     - this run, with half a minute more for ucan_xnfa_1
   * - Liberty of the four cells
     - 16
     - this run
   * - Liberty of ucan_xnfa_1
     - 66
     - the stand-in's four corners (Characterisation time)
   * - Liberty of about nine kit cells
     - 10
     - taken at ucan_maj3_1 and ucan_ha_1's cost for each two
   * - signoff run of the present cells
     - 18
     - this run
   * - arcs and logic of ucan_xnfa_1
     - 18
     - arcs as for the four cells (the stand-in's Liberty has 78 timing
       groups against their 84), logic for 64 vectors against their 28,
       half of each at two cores
   * - compare bench of ucan_xnfa_1
     - 21
     - ucan_fa_1's 358 s times 4 for 48 classes against 12 runs and 1.7
       for the devices, run by class as the characteriser does; the bench
       takes every one of the 192 side states now, which would make it 81
   * - history bench of ucan_xnfa_1
     - 41
     - 1,211 s of one core at typ_1p20V_25C for the stand-in's walk of
       2,304 pairs, at four corners, half of it at two cores
   * - weak bench of ucan_xnfa_1, chain_fa14, chain_xnfa, two faults
     - 9
     - ucan_fa14_1's weak bench, 186 s for each chain and for the restore
       fault, 100 s for pass_pair_shrunk, half of their sum at two cores
   * - total
     - about 205
     -

The stand-in's characterisation and the history walk of a six-input cell
are most of the excess. The walk's cost grows with n x 2^n x n changes, 32
times ucan_fa_1's for ucan_xnfa_1.

ucan_fa14_1 with the input-gated restore
----------------------------------------

With the redrawn ucan_fa14_1, chain_fa14 and three faults, ``CI=true bash
.ci/run`` on a fresh clone of commit 0e502ca under ``taskset -c 0,1``, with an
empty HOME, exited 0 after 3,245 s (54.1 minutes). Its last line was
``SIGNOFF OPEN ucan (not signed off): 11 passed; open: arcs, spec, goals;
not applicable: lock``, and the unit tests reported 504 passed.

.. list-table::
   :header-rows: 1

   * - step
     - two cores, s
   * - install (venv, pip)
     - 15
   * - layout, LEF and extraction
     - 26
   * - Liberty at four corners and Verilog
     - 956
   * - neuron16 through ORFS
     - 216
   * - template comparison
     - 1
   * - unit tests (504)
     - 171
   * - signoff run
     - 1,860
   * - total
     - 3,245

.. list-table::
   :header-rows: 1

   * - check
     - seconds
   * - lef, original, rebuilt, lvs, pex, liberty
     - 1, 1, 5, 6, 6, 6
   * - abutment
     - 71
   * - routed
     - 95
   * - drc
     - 113
   * - logic (six corners)
     - 755
   * - arcs (four corners, 1,487 items)
     - 1,171
   * - spec (weak and chain benches at six corners, compare and history
       benches for four cells at four)
     - 1,254
   * - goals
     - 0
   * - faults (three)
     - 604

From the times of its files, the chain bench took 111 to 259 s a corner
(1,112 s summed), each corner's six decks on two processes. ucan_fa14_1's
Liberty took 170 to 220 s of ngspice a corner, against 144 to 541 s for the
keeper cell, and the four corners took 956 s on two workers. The whole run is
54 of the 60 minutes. Release 1 now projects to about 210 minutes on two
cores, an estimate and not a run: the 205 minutes of Four Liberty corners,
plus this run's 13 more minutes of signoff, less about 5 of the 9 minutes
that the estimate gave chain_fa14 and the two ucan_fa14_1 faults
(budget:release1 in signoff/pending).

ucan_fa14_1 with carry stacks
-----------------------------

With ucan_fa14_1's carry stacks, its 22-site drawing and the settle bench,
``CI=true bash .ci/run`` on a fresh clone of commit 5b366ac under ``taskset
-c 0,1``, with an empty HOME, exited 0 after 3,258 s (54.3 minutes). Its last
line was ``SIGNOFF OPEN ucan (not signed off): 12 passed; open: spec, goals;
not applicable: lock``, and the unit tests reported 529 passed and 1
expected failure (test:settle_schematic).

.. list-table::
   :header-rows: 1

   * - step
     - two cores, s
   * - install (venv, pip)
     - 15
   * - layout, LEF and extraction
     - 24
   * - Liberty at four corners and Verilog
     - 1,016
   * - neuron16 through ORFS
     - 201
   * - template comparison
     - 0
   * - unit tests (530)
     - 194
   * - signoff run
     - 1,808
   * - total
     - 3,258

.. list-table::
   :header-rows: 1

   * - check
     - seconds
   * - lef, original, rebuilt, liberty, pex, lvs
     - 0, 0, 4, 4, 5, 5
   * - drc
     - 59
   * - routed
     - 117
   * - abutment
     - 163
   * - logic (six corners)
     - 886
   * - arcs (four corners, 1,461 items)
     - 1,194
   * - spec (weak and chain benches at six corners, compare and history
       benches for four cells and the settle bench for ucan_fa14_1 at four)
     - 1,258
   * - goals
     - 0
   * - faults (three)
     - 547

From the times of its files, the settle bench took 29 to 34 s a corner beside
the other benches. The whole run is 54 of the 60 minutes, as before, and
release 1 still projects to about 210 minutes on two cores, an estimate and
not a run (budget:release1 in signoff/pending).

Step that follows the edge
--------------------------

With the characteriser's step following each point's measured edge
(doc/characterisation.rst, Transients) and the step bench, ``CI=true bash
.ci/run`` on a fresh clone of commit 3a50f62 under ``taskset -c 0,1``, with
an empty HOME and nothing else running, exited 0 after 4,286 s (71.4
minutes). Its last line was ``SIGNOFF OPEN ucan (not signed off): 12 passed;
open: spec, goals; not applicable: lock``, and the unit tests reported 580
passed and 1 expected failure (test:settle_schematic).

.. list-table::
   :header-rows: 1

   * - step
     - two cores, s
   * - install (venv, pip)
     - 14
   * - layout, LEF and extraction
     - 23
   * - Liberty at four corners and Verilog
     - 1,602
   * - neuron16 through ORFS
     - 278
   * - template comparison
     - 1
   * - unit tests (581)
     - 204
   * - signoff run
     - 2,164
   * - total
     - 4,286

.. list-table::
   :header-rows: 1

   * - check
     - seconds
   * - lef, original, rebuilt, liberty, pex, lvs
     - 2, 1, 4, 5, 5, 5
   * - drc
     - 114
   * - routed
     - 75
   * - abutment
     - 138
   * - logic (six corners)
     - 839
   * - arcs (four corners, 1,461 items)
     - 1,237
   * - spec (weak and chain benches at six corners, compare, history and
       step benches for four cells and the settle bench for ucan_fa14_1 at
       four)
     - 1,540
   * - goals
     - 0
   * - faults (three)
     - 623

The Liberty step took 1,602 s against 878 s in the timed CI run of commit
0b7949b, the last under the first step alone. For a like-for-like count, the
characteriser of commit 199ecf2 ran on cores 2 and 3 beside the CI run of
commit ebca1ec on cores 0 and 1, each with two workers, while the stand-in's
characterisation used the other four cores.

.. list-table::
   :header-rows: 1

   * - corner
     - first step only (199ecf2), transients
     - ngspice s
     - wall s
     - step that follows the edge (ebca1ec), transients
     - ngspice s
     - wall s
   * - typ_1p20V_25C
     - 3,252
     - 557.5
     - 281.8
     - 3,624
     - 869.2
     - 439.0
   * - slow_1p08V_125C
     - 3,252
     - 543.4
     - 274.2
     - 3,530
     - 676.8
     - 344.0
   * - slow_1p08V_m40C
     - 3,340
     - 602.4
     - 303.8
     - 3,672
     - 848.0
     - 429.9
   * - fast_1p32V_m40C
     - 3,252
     - 549.3
     - 277.8
     - 3,620
     - 854.4
     - 431.6

The step that follows the edge costs 45% more wall time at four corners,
1,645 against 1,138 s. The extra transients are reruns, and each costs more
because its step is shorter, most of all through the slow input ramps. The
stand-in (``make standin-liberty`` on the tree of commit ebca1ec, four
workers on cores 4 to 7) took 12,817 s of ngspice at four corners, 3,504,
3,225, 2,950 and 3,137 s in the order above, against 7,831 s under the first
step alone (Characterisation time). On two workers that is about 6,400 s
(107 minutes), an estimate from the ngspice seconds and not a run. The step
bench printed 450 s of ngspice over its 16 runs, timed beside the other
benches of the spec check.

The whole run took 71.4 minutes, past the 60 of the specification. Release 1
now projects to about 265 minutes on two cores, an estimate and not a run:
the 210 minutes projected from the run of 5b366ac, plus this run's 10 more
minutes of Liberty and 6 of signoff, plus the stand-in's 41 more minutes
(budget:release1 in signoff/pending).

Weak bench time
===============

``CI=true bash .ci/run`` on a fresh clone of commit 16ef098 under
``taskset -c 0,1``, with an empty HOME. ``make weak`` ran the weak bench on
ucan_fa14_1's schematic at the six corners, two at a time, in 102 s. Each
corner runs two transients of the 24-edge walk at the 4.00 ns rated period,
one with nor4_1 and one with nand4_1 drivers. The other steps took: install
13 s, layout 7 s, Liberty 364 s, template 0 s, unit tests (329) 66 s and
signoff 131 s, 683 s in all.

neuron16
========

neuron16 is the routed block of signoff's routed check (blocks/neuron16/).
The figures below come from ``CI=true bash .ci/run`` on a fresh clone of
commit 3ace9cd under ``taskset -c 0,1``, whose ORFS step (``make neuron16``)
took 294 s. They are read from its final report and netlist. Its carry-save
adders are ucan_fa14_1 now, and the one ripple adder stays ucan_fa_1.

.. list-table::
   :header-rows: 1

   * - cell
     - role
     - count
   * - sg13g2_dfrbp_1
     - registers of a, w, t and y
     - 38
   * - sg13g2_xnor2_1
     - products
     - 16
   * - ucan_fa14_1
     - popcount carry-save adders
     - 10
   * - ucan_fa_1
     - the popcount's final ripple adder
     - 1
   * - ucan_ha_1
     - popcount half adders
     - 5
   * - ucan_maj3_1
     - threshold compare, ripple carry of count + ~t + 1
     - 5
   * - sg13g2_tiehi
     - the compare's carry in
     - 1
   * - sg13g2_buf_1, sg13g2_buf_4, sg13g2_inv_1
     - added by ORFS
     - 44, 9, 2

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die and core
     - 140 by 140 um, core 100 by 100 um
   * - cell area and core utilisation
     - 3257 um2, 35%
   * - worst setup slack, typ_1p20V_25C, 10 ns clock
     - 6.79 ns (shortest period 3.21 ns)
   * - worst hold slack, register to register
     - 0.30 ns
   * - worst removal slack (rst_n)
     - 2.01 ns
   * - signoff routed check
     - 6 of 6 items: the block's DRC and LVS, and each of the four drawn
       cells used as drawn

With ucan_fa_1 in every adder, commit 4d2b102 gave 3202 um2 and 7.48 ns of
setup slack.

In the run of commit 4d2b102, a probe script outside the project read the
final odb, and every one of the 21 UCAN instances had a neighbour at its left or right edge, among them
sg13g2_xnor2_1, sg13g2_buf_1, sg13g2_buf_4 and other UCAN cells as well as
decap cells.

The earlier run of commit b108097 stopped in global routing, because the
input pins of ucan_fa_1 and ucan_ha_1 had no Via1 landing (doc/layout_rules.rst,
Via1 landings on input pins).

