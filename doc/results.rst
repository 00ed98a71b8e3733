=======
Results
=======

Cell widths
===========

Each UCAN cell is compared with the nearest composition of kit cells that
gives the same function. Widths are in 0.48 um sites of the 3.78 um row. The
table below was printed by ``make widths`` (``python3 -m ucan.widths``, which
reads the committed LEF of each cell and the kit's LEF), and signoff's lvs
check reports the same area for ucan_maj3_1 (``ucan_maj3_1.area_um2=14.515``
in ``signoff run signoff/ucan.toml``). The aim of each cell is bound by a goal
in signoff/ucan.limits.toml.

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

CI time
=======

``CI=true bash .ci/run`` on a fresh clone of commit 6a5acff, with an empty
HOME, once on all cores of the machine and once under ``taskset -c 0,1``.
Times are wall seconds as the script and ``make check`` print them.

.. list-table::
   :header-rows: 1

   * - step
     - all cores
     - two cores
   * - install (apt, venv, pip)
     - 11
     - 9
   * - layout and LEF
     - 1
     - 0
   * - template comparison
     - 0
     - 0
   * - unit tests (85)
     - 7
     - 6
   * - signoff run
     - 8
     - 27
   * - total
     - 27
     - 42

The budget for release 1 is 60 minutes on two cores. Characterisation and
neuron16, which take most of it, do not exist yet.
