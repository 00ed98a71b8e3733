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
``ucan_fa_1.area_um2=30.845`` and ``ucan_ha_1.area_um2=18.144`` in
``signoff run signoff/ucan.toml``), and each aim is bound by a goal in
signoff/ucan.limits.toml. Every cell meets its aim.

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
   * - ucan_ha_1
     - 10
     - 18.14
     - 10 (met)
     - 1 xor2_1, 1 and2_1
     - 13
     - 23.59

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
partly side by side. The budget for release 1 is 60 minutes on two cores.
Characterisation and neuron16, which take most of it, do not exist yet.
