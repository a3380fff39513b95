Liberty of the R cells
======================

The library holds INVx1, NAND2xp5, AOI21xp5, XOR2xp5, MAJIxp5 and BUFx8 in R at the nine corners, 19 timing groups a corner. It was characterised by ``icspark --jobs 8 liberty --sample full`` on the code of commit ``9776315``. From an empty cache the run took 12.9 minutes wall and 95.1 CPU minutes on eight workers and simulated 28,899 points. Its libraries and ``liberty/grids.json`` were then written again from the cache at that commit, and ``samples/icspark_R_tt_nominal.lib`` is the tt_nominal library of that second run.

Grid
----

Every timing group started on the 7 by 7 grid of 5 to 320 ps and the kit's load index for the cell's drive. At every between point of every group and corner, linear interpolation of the grid was within 5 % or 2 ps of the simulated delay and transition, so the first round added no point and no arc was left out. The committed grid is 7 by 7 for every group.

An earlier full run, whose transition was measured from the first crossing of the start threshold in each half, missed by up to 7.9 times the bound on XOR2xp5's B (A = 0) at tt_low, ss_minus10 and ss_low. There the output dips to 0.447 V at 0.50 V supply and overshoots before it falls, so the first crossing of 90 % belongs to the dip. Crossings are now taken as the last ones in each half, and those arcs pass.

Sign-off
--------

``signoff run signoff/icspark_full.toml`` at commit ``5fd5da2`` ended SIGNOFF OPEN, with only the path-delay row of the dcalc bench open. The logic, liberty, arcs, reference and faults checks passed. The arcs check passed 1,715 items, 1,368 of them delays and slews against fresh ngspice runs. The table gives, for each cell and corner, the worst of those errors as a share of the ngspice value and, in parentheses, as a share of the bound of 5 % or 2 ps. Where signoff gives a range of ngspice values for one entry, the value nearest the table is taken.

.. list-table::
   :header-rows: 1

   * - cell
     - tt_nominal
     - tt_minus10
     - tt_low
     - ff_nominal
     - ff_minus10
     - ff_low
     - ss_nominal
     - ss_minus10
     - ss_low
   * - INVx1
     - 1.56 % (0.31)
     - 0.73 % (0.15)
     - 1.0 % (0.20)
     - 2.55 % (0.51)
     - 3.07 % (0.61)
     - 1.13 % (0.23)
     - 3.1 % (0.62)
     - 0.84 % (0.17)
     - 1.94 % (0.39)
   * - NAND2xp5
     - 2.19 % (0.43)
     - 2.74 % (0.49)
     - 1.43 % (0.29)
     - 3.02 % (0.60)
     - 2.82 % (0.56)
     - 2.54 % (0.51)
     - 1.63 % (0.29)
     - 0.98 % (0.20)
     - 2.6 % (0.52)
   * - AOI21xp5
     - 2.28 % (0.46)
     - 2.88 % (0.58)
     - 1.4 % (0.28)
     - 2.48 % (0.50)
     - 3.11 % (0.62)
     - 1.79 % (0.36)
     - 1.97 % (0.39)
     - 3.23 % (0.65)
     - 3.14 % (0.63)
   * - XOR2xp5
     - 1.85 % (0.37)
     - 1.82 % (0.36)
     - 1.93 % (0.35)
     - 2.12 % (0.42)
     - 1.09 % (0.22)
     - 1.17 % (0.23)
     - 2.58 % (0.52)
     - 1.45 % (0.29)
     - 1.88 % (0.38)
   * - MAJIxp5
     - 2.95 % (0.59)
     - 3.91 % (0.72)
     - 3.02 % (0.60)
     - 2.75 % (0.55)
     - 3.04 % (0.61)
     - 4.11 % (0.82)
     - 2.68 % (0.54)
     - 2.38 % (0.48)
     - 1.89 % (0.38)
   * - BUFx8
     - 0.45 % (0.09)
     - 0.49 % (0.10)
     - 1.15 % (0.23)
     - 1.2 % (0.20)
     - 0.91 % (0.18)
     - 1.17 % (0.23)
     - 1.98 % (0.34)
     - 0.85 % (0.16)
     - 0.83 % (0.17)

The worst is MAJIxp5's B with A = 0 and C = 1 at ff_low, whose rise delay lies 2.06 ps (4.11 %) from ngspice. The median error against the kit's own tables was 2.47 % at tt_nominal, 1.90 % at ff_nominal and 3.67 % at ss_nominal, against a bound of 25 %. The kit ships no tables at the other six corners, so signoff compares none there.

In CI, ``icspark liberty --sample ci`` characterises INVx1, NAND2xp5 and AOI21xp5 at the nine corners on the committed grid. In ``.ci/run`` on a clean clone of commit ``2a98809`` it took 0.9 minutes wall and 6.2 CPU minutes on eight cores, and ``signoff run signoff/icspark.toml`` passed 120 liberty items, 54 logic items, 749 arcs items and the 3 reference items. The worst errors of those three cells equal the table above, and the median errors against the kit's tables were 2.55 % at tt_nominal, 2.06 % at ff_nominal and 3.59 % at ss_nominal.

C17
---

``icspark --jobs 8 liberty --sample full`` was run again at commit ``2a98809``, where C17 is mapped with ABC's area mapper. Its tables come from the same decks as the first run. Yosys maps C17 onto each of the nine libraries as six NAND2xp5 cells, and the mapped netlist gives C17's truth table on all 32 vectors. With a 20 ps input transition and 1 fF on each output, OpenSTA's worst paths are these.

.. list-table::
   :header-rows: 1

   * - corner
     - worst path
     - arrival (ps)
   * - tt_nominal
     - N3 to N22
     - 46.1
   * - tt_minus10
     - N3 to N22
     - 53.9
   * - tt_low
     - N3 to N22
     - 88.4
   * - ff_nominal
     - N3 to N23
     - 35.6
   * - ff_minus10
     - N3 to N23
     - 40.3
   * - ff_low
     - N3 to N23
     - 75.3
   * - ss_nominal
     - N3 to N22
     - 66.7
   * - ss_minus10
     - N6 to N22
     - 80.1
   * - ss_low
     - N3 to N22
     - 104.0
