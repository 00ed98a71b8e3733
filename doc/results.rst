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
