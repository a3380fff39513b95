Linear driver model
===================

The linear driver model predicts the critical charge of a struck net from two figures of the net: the conductance G of its restoring network and its capacitance C. The restoring network is the conducting network that pulls the struck net back to its rail, the pull-up for an n-hit and the pull-down for a p-hit. The model is compared with the searched charge of every configuration and never gates anything. None of its figures enters the list of misses or ``signoff/pending``.

G and C are measured once for each cell, flavour, corner, vector and struck net, whatever the load, because G is a DC figure that no load changes, a lumped load adds to C, and the elements of a wire's pi model are known. ``icspark run`` measures them for every struck configuration of its table through the pool and its cache, and writes ``build/models/driver.csv``, ``build/models/driver_summary.csv``, ``build/plots/driver_charge.png`` and ``build/plots/driver_load.png``.

Measurement
-----------

One deck per net (``templates/driver.sp``) holds the search's testbench with the struck diffusion node held by a voltage source instead of struck. The inputs sit at the vector, and the receiver and its load hang on Y with no lumped load and no wire.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - step
     - rule
   * - DC sweep
     - from VDD/2 to the net's rail in 25 steps. G is the source's current at VDD/2 divided by VDD/2, and the current integrated over the swing gives the DC current that a ramp draws
   * - transient
     - the source ramps from the rail to VDD/2 in 20 ps and holds VDD/2 for 300 ps, with a largest step of 2 ps. C is the charge that the source delivers over the run, less the DC current at each voltage of the ramp and the hold, divided by VDD/2

The source that forces the net also carries the restoring current, about 75 uA at VDD/2 on INVx1 R at tt_nominal, which over the run is several times the stored charge. The DC current is therefore taken out of the charge before it is divided by the swing. A small-signal capacitance read only at VDD/2 is not used, because the receiver sits at its switching point there and its gain inflates the figure (INVx1 R at tt_nominal, A = 0, Y: 0.75 fF at the rail and 4.43 fF at 0.35 V, in a study run of 33 AC points while the deck was built).

The hold is long because the receiver's output settles slowly at its switching point. ``python -m icspark.driverstudy --jobs 2 --points 700`` on the code of commit ``0e09ecb`` gave these figures (fF). The fine settings use a largest step of 0.25 ps, a first step of 0.02 ps and 100 sweep steps, and the small-signal column integrates the capacitance read by an AC run at 100 MHz at 701 voltages over the swing.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - net at tt_nominal
     - chosen
     - hold 20 ps
     - hold 100 ps
     - hold 1000 ps
     - fine
     - small signal
   * - INVx1 A = 0, Y
     - 0.8094
     - 0.7750
     - 0.7990
     - 0.8105
     - 0.8060
     - 0.8069
   * - BUFx8 A = 0, net4
     - 3.9925
     - 3.9113
     - 3.9909
     - 3.9925
     - 3.9881
     - 3.9869
   * - XOR2xp5 A = B = 0, net5
     - 0.8612
     - 0.8313
     - 0.8531
     - 0.8620
     - 0.8584
     - 0.8588
   * - MAJIxp5 A = B = 0, C = 1, Y
     - 1.1849
     - 1.1393
     - 1.1687
     - 1.1877
     - 1.1817
     - 1.1839

The chosen settings lie within 0.5 % of the fine ones and of the small-signal integral, and a 20 ps hold reads 2 % to 4 % low. ``tests/test_driver_sim.py`` holds the chosen C of INVx1 within 1 % of the small-signal integral at 141 voltages, and a 20 ps hold at least 3 % below it.

The sweep starts at VDD/2 because a sweep that started at the rail printed a first current of -5e18 A with no warning (NAND2xp5 R at ff_low, A = B = 0, Y). Every point of the sweep is printed and checked, because a sweep from VDD/2 also printed one wild point, -0.385 A among currents of about -47 uA, on AOI21xp5 SL at tt_low, A1 = 0, A2 = 1, B = 1, Y. A sweep with a current past 1.5 times its value at VDD/2, or with a point farther than half that value from the middle of its two neighbours, runs once more on 24 steps, and the stage fails if that sweep fails too. A smooth current that falls toward the rail, even by a decade every two steps, stays well inside the second limit.

A net that the model cannot describe gets a row with its reason and no prediction: a net that rests more than 10 % of VDD from its rail, a floating net (every channel on it off at the vector), and a net whose current at VDD/2 does not pull it back to its rail. A failed run fails the stage, as a failed search does.

The linear network
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - struck net
     - network
   * - output, lumped load
     - G to the rail, with C plus the load on the struck node
   * - output, wire
     - G to the rail at the near node, which holds the cell's own net and the pi's near capacitor, the pi's resistor, and the far node, which holds the pi's far capacitor and the receiver's input
   * - internal net
     - the struck net alone, G and C, whatever hangs on Y

On a wire the receiver's share of C is taken out and put on the far node. It is measured by the same deck with the receiver and its load alone, over the swing of each polarity, at each flavour and corner where an output drives a wire (INVx1 R at tt_nominal: 0.569 fF from VDD to VDD/2 and 0.620 fF from 0 to VDD/2). A ladder record is predicted from the pi of the same wire, and coarse-ladder records are not predicted. An internal net reaches the receiver only through the cell's own stages, so it is shown apart from the outputs.

The prediction is the strike amplitude at which the node that the receiver sees, the far node on a wire and the struck net otherwise, first reaches VDD/2 under the search's double-exponential pulse. The network's response is solved in closed form from the eigenvalues of its matrix, its peak is found on 4001 points over the search's transient and refined by golden-section search, and the amplitude is VDD/2 over the peak per ampere. The amplitude is converted to charge by the integral of the pulse from t0 to the transient's stop, the span over which the search integrates the source's current.

The slope of critical charge against load is the least-squares slope over the lumped loads of 0, 1 and 3 fF on Y, from the model's charges and from the searched charges. It is given where all three loads flip, on outputs only. Each searched charge is known only within its bracket, between the charge of the highest amplitude that held and the least that flipped, so the searched slope is also given as the least and greatest slope that the brackets allow. Where that range holds zero, the search does not resolve the slope (BUFx8's Y, whose charge moves by about 0.05 % over 3 fF), and the summary's median slopes leave such configurations out.

Checks at one point
-------------------

These figures come from ``tests/test_driver_sim.py`` on INVx1 R at tt_nominal, A = 0, Y, n-hit.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - check
     - measured
     - against
   * - G against a DC sweep of the forced net from 0 to VDD
     - 214.4 uS
     - the sweep's current at VDD/2 over VDD/2, within 0.1 %
   * - C with 3 fF on Y, less C with none
     - 2.955 fF
     - 3 fF within 2 %
   * - C against the receiver's pin capacitance in ``samples/icspark_R_tt_nominal.lib`` plus the cell's own net by small-signal capacitance over the swing (36 steps, no receiver)
     - 0.809 fF
     - 0.614 + 0.284 = 0.898 fF within 25 %
   * - the prediction against the linear network in ngspice, a resistor 1/G and a capacitor C searched by the project's bisection
     - 20.74 fC
     - 20.91 fC, which must lie 0.5 % below to 1.5 % above
   * - the slope over 0, 1 and 3 fF against the first-order low-pass expanded about the pulse's peak to third order in C/G
     - 0.176 fC/fF
     - 0.178 fC/fF within 5 %

The 3 fF on Y reads 1.5 % low because the restoring current drops a few millivolts across the cell's own Y net between the forced diffusion and the pin, and the same capacitor on the forced node read 3.015 fF. The time constant C/G is 3.8 ps against a pulse that peaks 85 ps after it starts, so the prediction hardly depends on C. A factor of 2 in C moves it by 0.3 %, and C is therefore checked on its own.

Full run
--------

``icspark --jobs 3 run --sample full`` on the code of commit ``87df1a3`` measured 1,188 networks for the 5,732 struck configurations of the full sample on a lumped load, a ladder or a pi, and predicted every one of them. The searches came from the cache of the full run of commit ``5d1c6ef``, so the run's ngspice work was the driver model's alone, 4.7 CPU minutes with three workers beside a Liberty run of four and a Monte Carlo run of one. ``doc/results.rst`` gives the median and worst ratio of each cell and corner. Over the whole run the ratios of predicted to searched charge were these.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - struck net and load
     - configurations
     - median
     - least
     - greatest
   * - output, lumped load
     - 2,268
     - 0.922
     - 0.744
     - 1.000
   * - output, ladder or pi
     - 1,624
     - 0.933
     - 0.792
     - 1.256
   * - internal net, lumped load on Y
     - 1,215
     - 0.292
     - 0.009
     - 1.024
   * - internal net, wire on Y
     - 510
     - 0.069
     - 0.004
     - 0.918

The model asks only that the node the receiver sees reaches VDD/2, while the search asks that the receiver's output crosses VDD/2, so on an output the prediction mostly lies below the searched charge. Every ratio above 1 on an output is on 300 um of M3, and on internal nets only XOR2xp5's net5 at A = 1, B = 0 and at A = 0, B = 1, in SL at ff_nominal and ff_minus10, exceeds 1, by at most 2.4 %. An internal net reaches the receiver only through the cell's own stages, and a node inside a series stack (NAND2xp5's net6, the noxref nodes of AOI21xp5 and MAJIxp5) has a restoring conductance of a few to a few tens of microsiemens, so the model predicts a small fraction of its charge. BUFx8's net4, which drives the output stage's gates directly, is predicted at 0.61 to 0.97.

Of the 756 output configurations with all three loads, the brackets resolve the searched slope in 695. BUFx8's Y is resolved nowhere, since its charge moves by about 0.05 % over 3 fF. Over the 695 the predicted slope is a median 0.61 times the searched one, for example 0.134 against 0.326 fC/fF in the medians of INVx1 and 0.248 against 0.368 fC/fF in those of MAJIxp5.
