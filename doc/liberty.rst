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

The worst is MAJIxp5's B with A = 0 and C = 1 at ff_low, whose rise delay lies 2.06 ps (4.11 %) from ngspice. The median error against the kit's own tables was 2.47 % at tt_nominal, 1.90 % at ff_nominal and 3.67 % at ss_nominal. The kit's cell netlists are Calibre xACT 3D extractions with their parasitic subcircuits, so the specification's bound for them is 10 %. signoff's reference check names them plain and judges them against its 25 % bound, so no check in CI holds the medians to 10 %. The kit ships no tables at the other six corners, so signoff compares none there.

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

Library for nets
----------------

The library above times a cell driving a pin well, but on a wire it extrapolates. The far end of 300 um of M3 rises in up to 1307 ps at the 0.5 V corners, past the 320 ps end of its slew index, and the receiving INVx1 (0.55 to 0.68 fF) loads its driver below the smallest load of 0.72 fF. Timed in OpenSTA as a user times them, through a net's written SPEF with the side inputs held by ``set_case_analysis``, whole paths from the driver's input to the load's output already miss the specification's 10 % against ngspice on some nets, with OpenSTA the slower: XOR2xp5 R on 100 um of M3 at tt_nominal with A falling, inside the library's limits, and INVx1 R and NAND2xp5 R at ss_low, where the receiver's input slew passes max_transition. ``icspark liberty --method nets`` characterises a library for nets. It is not CI's library yet, because its CI part takes more CPU than its gate allows (see CPU below).

.. list-table::
   :header-rows: 1

   * - quantity
     - ramp library (CI's)
     - library for nets
   * - input edge
     - straight ramp
     - INVx1's output waveform, ``liberty/waveform.json``
   * - index 1
     - 5 to 320 ps
     - 5 to 2560 ps, in steps of two
   * - index 2
     - the kit's load index
     - 0.25 fF, the kit's load index, and doublings of its last point until it holds 300 um of M3 and its receiver (46.8 fF)
   * - time step
     - largest step a thirtieth of the expected output transition, from 0.5 to 20 ps
     - ``chgtol=1e-18 reltol=1e-4 trtol=0.5``, largest step 64 ps
   * - CI cells
     - INVx1, NAND2xp5, AOI21xp5
     - INVx1, NAND2xp5, AOI21xp5, XOR2xp5, BUFx8
   * - grid plan
     - ``liberty/grids.json``
     - ``liberty/grids_nets.json``

The doublings end INVx1's loads at 92.16 fF and those of NAND2xp5, AOI21xp5, XOR2xp5 and MAJIxp5, whose kit index ends at 23.04 fF, at 92.16 fF too. BUFx8's kit index already ends at 368.64 fF. Both libraries carry ``max_transition`` on every input and ``max_capacitance`` on every output, the last points of the indices, so that OpenSTA reports a net that leaves the tables. In the ramp library five nets of the full run lie past their driver's ``max_capacitance``, each of the six drivers but BUFx8 on 300 um of M3 (46.80 fF), and they stand in ``signoff/pending`` as ``plan:liberty:net_loads``.

The input edge is one ngspice run of INVx1 R at tt_nominal, a 20 ps ramp into 5.76 fF (``icspark waveform``). The rising output's crossings at 1, 2, 5, 10 to 90 in steps of ten, 95, 98 and 99 % are taken, the first and last as 0 and 1, with the times divided by the 10 % to 90 % time. The edge runs from 0 to 1 in 1.842 slews. The fall is its mirror image. The same points are written as the library's ``normalized_driver_waveform`` and as ``[models] waveform`` in ``signoff/icspark_nets.toml``, so that signoff's arcs check drives the cells with the same edge.

Time step
~~~~~~~~~

ngspice's default ``chgtol`` of 1e-14 C is more than a cell's nodes hold, so its truncation-error control never shortens the step at an output edge, and with a coarse largest step the transition of a fast output is missed (XOR2xp5's A arc at 2560 ps and 0.25 fF came out 21 % high at a 20 ps step, design review U1). With ``chgtol`` at 1e-18 C the control acts, and the largest step can stay coarse. ``python -m icspark.arcstep`` judges step settings on five arcs, each at its own corner and at a second supply, at both ends of both indices and at two inner points (40 ps at the middle load, 320 ps at a third of the loads). Each point runs alone against a uniform step of 0.05 ps (slews up to 320 ps) or 0.1 ps (2560 ps) with ngspice's default tolerances. The figure is the worst of the rising and falling delay and transition, as a percentage and as a share of the 5 % or 2 ps bound. The run below was made at commit ``7553f51`` (``python -m icspark.arcstep --jobs 4 --settings chgtol=1e-18,reltol=1e-4,trtol=1,largest=64 --settings chgtol=1e-18,reltol=5e-5,trtol=1,largest=64``), on an eight-core machine that ran other work, so its CPU seconds a point include each point's own start-up.

.. list-table::
   :header-rows: 1

   * - arc (R)
     - corner
     - largest step a twentieth of the output transition: worst error, CPU s a point
     - ``trtol=0.5`` (chosen): worst error, CPU s a point
     - ``trtol=1``: worst error
   * - INVx1 A
     - tt_nominal
     - +0.43 % (0.086), 0.15
     - +0.36 % (0.072), 0.10
     - +0.48 % (0.097)
   * - INVx1 A
     - tt_low
     - +0.37 % (0.074), 0.09
     - -0.35 % (0.070), 0.09
     - -0.48 % (0.097)
   * - BUFx8 A
     - tt_nominal
     - +0.32 % (0.065), 1.60
     - +0.20 % (0.040), 0.67
     - +0.44 % (0.089)
   * - BUFx8 A
     - tt_low
     - +0.25 % (0.050), 0.66
     - +0.24 % (0.048), 0.43
     - +0.42 % (0.083)
   * - XOR2xp5 A (B = 0)
     - tt_nominal
     - +0.97 % (0.194), 0.79
     - +0.31 % (0.062), 0.36
     - +0.29 % (0.058)
   * - XOR2xp5 A (B = 0)
     - tt_low
     - +0.73 % (0.145), 0.43
     - +0.27 % (0.054), 0.34
     - +0.43 % (0.086)
   * - XOR2xp5 B (A = 0)
     - ss_low
     - +0.86 % (0.171), 0.44
     - +0.30 % (0.059), 0.43
     - +0.39 % (0.078)
   * - XOR2xp5 B (A = 0)
     - ss_nominal
     - +1.68 % (0.335), 0.47
     - +0.16 % (0.033), 0.28
     - +0.33 % (0.066)
   * - AOI21xp5 B (A1 = A2 = 0)
     - ff_low
     - +0.37 % (0.075), 0.15
     - +0.31 % (0.063), 0.16
     - +0.56 % (0.112)
   * - AOI21xp5 B (A1 = A2 = 0)
     - ff_nominal
     - +0.40 % (0.080), 0.19
     - +0.19 % (0.038), 0.13
     - +0.58 % (0.117)

``trtol=0.5`` keeps every point within 0.36 %, a tenth of the 5 % bound with room, at 0.30 CPU seconds a point on average against 0.50 for the twentieth and 0.25 for ``trtol=1``, which reaches 0.58 %. ``reltol=5e-5`` at ``trtol=1`` gave 0.38 % at 0.31 seconds. The worst errors are late crossings on the transitions, where the meas command interpolates linearly between time points on a curved edge. In earlier runs of the same study a largest step tied to the slew (a quarter or an eighth of it) changed no worst error by more than 0.1 % and took four to eight times the CPU at the fast slews, because it holds the step small over the whole settling time, so the step is not tied to the slew. The references are sound: at AOI21xp5's ff_low and ff_nominal points and INVx1's tt_low point above, uniform steps of 0.05 ps at ``reltol`` 1e-3 and 1e-5 and of 0.02 ps at 1e-4 agreed to 0.001 ps. ``tests/test_liberty_sim.py`` holds one point of INVx1, XOR2xp5 and BUFx8 within 1 % of a 0.05 ps uniform step.

CPU
~~~

The CI part of the library for nets, the five CI cells at the nine corners on the grid before growth (117 arcs, 11,430 points), was characterised cell by cell at commit ``07996fe`` with four ngspice runs at once:

.. list-table::
   :header-rows: 1

   * - cell
     - arcs
     - points
     - CPU minutes
   * - INVx1
     - 9
     - 810
     - 1.0
   * - NAND2xp5
     - 18
     - 1,800
     - 3.4
   * - AOI21xp5
     - 45
     - 4,500
     - 10.8
   * - XOR2xp5
     - 36
     - 3,600
     - 16.3
   * - BUFx8
     - 9
     - 720
     - 5.3
   * - total
     - 117
     - 11,430
     - 36.8

On the grid that the full run below grew, ``icspark --jobs 4 --build /tmp/nets-ci liberty --method nets --sample ci`` at commit ``a3f10ee`` took 50.0 CPU minutes and 13.2 minutes wall, C17's mapping included, with a signoff run beside it for its first minutes. This machine's CPU time has drifted by up to 40 % between runs of the same decks. The gate of the CI Liberty is 20 CPU minutes, so the library for nets does not fit it and is not CI's library. With it, CI's whole plan would also pass its 90 CPU minutes. With ``trtol=1`` the same part took 33.6 and 34.7 CPU minutes in two whole runs during the build, and with a uniform twentieth of the output transition issue 15 measured 26 to 37 on a grid of eight loads. Three things hold the cost up. A multi-stage cell keeps its output fast under a slow input, and the error control still steps finely along the whole input edge, where a 2560 ps point of XOR2xp5 spent 351 of its 491 time points even with a straight ramp. The waveform's fifteen breakpoints an edge each restart the step, so a 30-point deck of XOR2xp5 took 8.1 CPU seconds with the waveform against 6.4 with a straight ramp (AOI21xp5 2.2 against 1.5, INVx1 1.5 against 1.0). And the doublings of U7 give the xp5 cells ten loads instead of eight.

Receiver arc
~~~~~~~~~~~~

``python -m icspark.receiver`` runs each net in ngspice with its full ladder (driver, wire, receiver INVx1 and load INVx1, a 20 ps input edge of the library's shape) and splits the error of the receiver's arc, from the far end's 50 % point to the receiver output's 50 % point, into three parts. The waveform part is the library's edge at the far-end slew into the real load INVx1, less the full circuit. The load part is the same edge into a capacitor of the load's pin capacitance, less the real load. The table part is the table's value at the far-end slew and that capacitance, less the capacitor run. The total is the table less the full circuit. The old library is the ramp library of commit ``d333b37``, whose figures the tool gives again to 0.1 ps with ``--edge ramp``. The new one is INVx1's library for nets from the full run below, run with ``--edge waveform`` (ps, old / new). The full run added no point to INVx1, and the split on the grid before growth was the same to 0.1 ps.

.. list-table::
   :header-rows: 1

   * - net
     - receiver edge
     - far-end slew
     - waveform
     - load INVx1
     - table
     - total
   * - INVx1 100 um tt_nominal
     - rise
     - 143
     - +1.6 / +0.4
     - +2.6 / +2.5
     - +0.0 / -0.4
     - +4.2 / +2.6
   * - INVx1 100 um tt_nominal
     - fall
     - 177
     - +1.3 / +0.1
     - +2.5 / +2.5
     - +0.1 / -0.4
     - +3.9 / +2.2
   * - INVx1 300 um tt_nominal
     - rise
     - 667
     - +4.1 / +1.6
     - +4.5 / +4.3
     - +7.9 / -0.6
     - +16.5 / +5.4
   * - INVx1 300 um tt_nominal
     - fall
     - 756
     - +2.7 / +1.0
     - +4.6 / +4.4
     - +10.3 / -1.0
     - +17.6 / +4.4
   * - INVx1 100 um ss_low
     - rise
     - 285
     - +2.7 / +0.5
     - +7.0 / +6.8
     - +0.8 / -1.6
     - +10.4 / +5.8
   * - INVx1 100 um ss_low
     - fall
     - 387
     - +5.4 / +0.7
     - +7.5 / +7.4
     - +3.6 / -2.1
     - +16.5 / +6.1
   * - INVx1 300 um ss_low
     - rise
     - 1008
     - +3.6 / +1.8
     - +13.6 / +12.8
     - +51.1 / -3.7
     - +68.3 / +10.8
   * - INVx1 300 um ss_low
     - fall
     - 1307
     - +17.5 / +4.5
     - +13.9 / +13.5
     - +73.5 / -2.1
     - +104.9 / +15.9
   * - BUFx8 300 um tt_nominal
     - rise
     - 492
     - +3.6 / +1.4
     - +4.1 / +3.9
     - +3.4 / -0.9
     - +11.0 / +4.4
   * - BUFx8 300 um tt_nominal
     - fall
     - 501
     - +2.6 / +1.0
     - +3.9 / +3.7
     - +3.5 / -1.0
     - +10.0 / +3.8

Every old lookup lay below the 0.72 fF of INVx1's load index, and on 300 um past the 320 ps end of its slew index too. Every new lookup lies inside the table. What remains is mostly the load INVx1 against a capacitor of its charge-over-swing capacitance, which NLDM cannot carry (design review T1). The new figures equal those measured on issue 15's branch, on its grid before growth with a twentieth of the output transition as its step, to 0.2 ps.

Full run and sign-off
~~~~~~~~~~~~~~~~~~~~~

``icspark --jobs 6 --build build-nets liberty --method nets --sample full`` at commit ``07996fe`` characterised the six cells at the nine corners and grew the grid. It took 80.2 minutes wall and 437.6 CPU minutes and simulated 60,785 points, with no failed run and no rerun. Growth added two points to one arc, 1920 ps and 2.16 fF to NAND2xp5's A at ff_nominal, and left no arc out. Its plan is committed as ``liberty/grids_nets.json``. ``signoff run signoff/icspark_nets.toml --only logic,liberty,arcs,reference`` on its libraries passed all four checks, the arcs check with 1,715 items, 1,368 of them delays and slews against fresh ngspice runs driven by the same waveform. The table gives the worst of those errors for each cell and corner, as a share of the ngspice value and, in parentheses, of the bound of 5 % or 2 ps.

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
     - 2.52 % (0.50)
     - 1.26 % (0.10)
     - 1.04 % (0.21)
     - 2.78 % (0.56)
     - 2.72 % (0.54)
     - 2.59 % (0.52)
     - 0.87 % (0.14)
     - 0.42 % (0.08)
     - 3.26 % (0.65)
   * - NAND2xp5
     - 2.42 % (0.48)
     - 2.06 % (0.38)
     - 2.49 % (0.50)
     - 2.75 % (0.55)
     - 2.34 % (0.39)
     - 2.18 % (0.44)
     - 2.41 % (0.48)
     - 1.53 % (0.31)
     - 2.20 % (0.44)
   * - AOI21xp5
     - 2.80 % (0.56)
     - 2.54 % (0.51)
     - 2.75 % (0.55)
     - 2.50 % (0.50)
     - 2.63 % (0.53)
     - 2.69 % (0.54)
     - 2.71 % (0.54)
     - 2.68 % (0.54)
     - 2.20 % (0.44)
   * - XOR2xp5
     - 2.68 % (0.50)
     - 2.71 % (0.54)
     - 1.68 % (0.34)
     - 2.06 % (0.41)
     - 2.48 % (0.50)
     - 2.22 % (0.44)
     - 1.88 % (0.38)
     - 1.58 % (0.32)
     - 2.05 % (0.41)
   * - MAJIxp5
     - 2.67 % (0.53)
     - 5.04 % (0.96)
     - 3.02 % (0.60)
     - 2.66 % (0.53)
     - 4.45 % (0.83)
     - 4.93 % (0.92)
     - 2.22 % (0.44)
     - 2.65 % (0.53)
     - 2.92 % (0.58)
   * - BUFx8
     - 1.33 % (0.27)
     - 1.14 % (0.23)
     - 0.98 % (0.20)
     - 1.63 % (0.33)
     - 1.73 % (0.35)
     - 1.38 % (0.28)
     - 1.36 % (0.27)
     - 1.06 % (0.21)
     - 0.88 % (0.18)

The worst is MAJIxp5's C with A = 0 and B = 1 at tt_minus10, at signoff's between point of 120 ps and 0.305 fF, where the table's rise delay of 36.27 ps lies 1.92 ps below ngspice's 38.19 ps. The median error against the kit's own tables was 3.80 % at tt_nominal, 2.65 % at ff_nominal and 5.06 % at ss_nominal, against 2.47, 1.90 and 3.67 % for the ramp library. The kit characterises with a straight ramp, so the waveform edge moves the medians, and issue 15's branch measured 3.76, 2.62 and 5.06 % with the same edge.

With a 20 ps input transition and 1 fF on each output, OpenSTA's worst path of C17 on the libraries for nets is N3 to N23 at every corner: 51.7 ps at tt_nominal, 61.5 at tt_minus10, 102.8 at tt_low, 37.9 at ff_nominal, 44.1 at ff_minus10, 86.7 at ff_low, 75.1 at ss_nominal, 90.8 at ss_minus10 and 118.5 at ss_low, 6 to 16 % above the ramp library's paths in the table above.
