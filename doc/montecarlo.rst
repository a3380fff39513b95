Monte Carlo of fin thickness
============================

The Monte Carlo varies the fin thickness (TFIN) of the kit's BSIM-CMG cards and searches the critical charge of one configuration per cell for each sample. A configuration is the least-charge configuration of its cell in R at tt_nominal from ``doc/least_charges.rst``, struck through the ladder of 100 um of M3 with the INVx1 receiver and its load. CI runs INVx1 and NAND2xp5, and the full sample adds AOI21xp5, XOR2xp5, MAJIxp5 and BUFx8.

.. list-table::
   :header-rows: 1

   * - cell
     - vector
     - struck net
     - polarity
   * - INVx1
     - A = 0
     - Y
     - n-hit
   * - NAND2xp5
     - A = 0, B = 1
     - net6
     - n-hit
   * - AOI21xp5
     - A1 = 1, A2 = 0, B = 0
     - noxref_8
     - n-hit
   * - XOR2xp5
     - A = 0, B = 1
     - noxref_8
     - n-hit
   * - MAJIxp5
     - A = 0, B = 1, C = 0
     - net9
     - n-hit
   * - BUFx8
     - A = 0
     - net4
     - n-hit

Samples
-------

The card of the corner is copied into ``build/montecarlo/cards/`` with the ``tfin`` of each of the four ``nmos_*`` models written as ``{tfin_n}`` and of each of the four ``pmos_*`` models as ``{tfin_p}``. Nothing else in the card changes. Each sample multiplies the card's TFIN (6.5 nm at tt) by two factors, one for NMOS and one for PMOS, drawn from a normal distribution with a standard deviation of 5 % (``numpy.random.default_rng(1)``, NMOS first). A draw beyond 3 sigma is drawn again, as in the Quasar paper (Section 5). There are 100 samples, and each has its own header with its two ``.param`` values ahead of the card.

Search of one sample
--------------------

A sample's search runs in the ``.control`` loop of one deck, the strike deck of the critical-charge search with ``templates/control/montecarlo.sp`` in place of the search's loop.

.. list-table::
   :header-rows: 1

   * - phase
     - amplitude
     - next
   * - validation
     - 1000 fC
     - masked or beyond ends the search
   * - lower end
     - the nominal critical amplitude / 1.02
     - a flip divides the end by 1.02 again
   * - upper end
     - the nominal critical amplitude x 1.02
     - a hold multiplies the end by 1.02 again
   * - bisection
     - geometric mean of the ends
     - until the upper end is within 0.05 % of the lower, at most 14 steps
   * - confirmation
     - 0.98 and 1.02 times the upper end
     - the first must hold and the second flip

The nominal critical amplitude is that of the configuration's 1 % search on the kit's own card. The ends may be widened ten times in all, and a bracket widened further fails the deck. The spread of the charge is well under 1 %, so the search resolves it at 0.05 %. Python replays the deck's printed runs through the same steps (``BracketSearch``), and a run that the search would not have made fails the deck. A deck that fails makes the whole stage fail, and no sample is given a default. The recorded lower end is the printed charge of the highest run below the result that held.

The decks run with ``abstol`` at 1e-11 A. With TFIN as a parameter, sample 24 of BUFx8 crawled at tiny time steps in the quiet circuit before the strike, where the same TFIN values written into the card as numbers ran in 3 s. The looser tolerance changed no charge of the 210 CI decks at the search's time steps.

Beside the samples, the same search runs on the nominal card and on each factor alone at 1 plus and minus one sigma. The nominal card's charge must lie within the 1 % search's bracket, to the resolution of the Monte Carlo search. The 1 % search runs with the time steps and options of the Monte Carlo decks, so that the check compares the two cards and not two integrations. For both CI configurations it found the same amplitude as at the search's own steps, and its charge differs only in the last digits (INVx1 31.0559 fC against 31.0585 fC). The sensitivity of the charge to each TFIN is the relative change of the charge per relative change of TFIN, once by least squares of the charge against both factors over the samples that flip and once by difference between plus and minus one sigma of that factor alone.

Time step
---------

The Monte Carlo decks keep the strike deck's second-order gear integration and its 1 ps time step, and they tighten the truncation error control so that the step follows the strike.

.. list-table::
   :header-rows: 1

   * - setting
     - critical-charge search
     - Monte Carlo
   * - ``trtol``
     - 7 (ngspice's default)
     - 0.2
   * - ``chgtol``
     - 1e-17 C
     - 1e-21 C
   * - largest step
     - 5 ps
     - 20 ps
   * - rerun after "timestep too small"
     - ``trtol=1``
     - ``trtol=0.05``

At the search's settings ngspice takes the 5 ps largest step almost everywhere, because the truncation error control seldom cuts it. The charge of a sample then lies 0.06 to 0.09 % above that found at a 0.25 ps step, more than the 0.05 % resolution of the search, while the spread of the samples is unaffected. A smaller largest step removes the bias, but its CPU grows nearly in proportion, and 3 ps, the largest step that kept all three samples within 0.05 % of the reference, costs 1.4 times the CPU of 5 ps. With ``chgtol`` at 1e-21 C the charge tolerance of each capacitor follows its own charge, and ``trtol`` 0.2 keeps the step short while the struck node and the receiver move. The quiet tail after the strike then runs at 20 ps.

The three samples below are INVx1 samples 43 and 88 and NAND2xp5 sample 43. Each charge comes from the sample's own deck and search with the bisection carried on to 0.005 % (``RATIO`` 1.00005), and the bracket from the 1 % search at the Monte Carlo settings. The reference is a 0.25 ps time step and largest step, which gave the same three charges at the search's tolerances and at the Monte Carlo's. CPU is per deck of the 0.05 % search, relative to the search's settings, from ten samples of each configuration run one after the other at every setting. The search's settings took 2.1 CPU seconds per deck in that run. Charges are in fC.

.. list-table::
   :header-rows: 1

   * - settings
     - largest step
     - INVx1, 43
     - INVx1, 88
     - NAND2xp5, 43
     - CPU
   * - search's
     - 5 ps
     - 31.2599 (+0.077 %)
     - 30.8168 (+0.088 %)
     - 23.6376 (+0.060 %)
     - 1.00
   * - search's
     - 4 ps
     - 31.2514 (+0.050 %)
     - 30.8073 (+0.057 %)
     - 23.6321 (+0.037 %)
     - 1.16
   * - search's
     - 3 ps
     - 31.2441 (+0.027 %)
     - 30.8002 (+0.034 %)
     - 23.6287 (+0.023 %)
     - 1.39
   * - search's
     - 2.5 ps
     - 31.2419 (+0.019 %)
     - 30.7980 (+0.027 %)
     - 23.6278 (+0.019 %)
     - 1.65
   * - search's
     - 2 ps
     - 31.2406 (+0.015 %)
     - 30.7955 (+0.019 %)
     - 23.6260 (+0.011 %)
     - 1.97
   * - search's
     - 1 ps
     - 31.2382 (+0.008 %)
     - 30.7920 (+0.008 %)
     - 23.6242 (+0.004 %)
     - 3.38
   * - Monte Carlo
     - 20 ps
     - 31.2429 (+0.023 %)
     - 30.7980 (+0.027 %)
     - 23.6294 (+0.026 %)
     - 1.12
   * - Monte Carlo, half steps (0.5 ps and 10 ps)
     - 10 ps
     - 31.2426 (+0.022 %)
     - 30.7974 (+0.025 %)
     - 23.6290 (+0.024 %)
     - 1.31
   * - Monte Carlo, ``trtol`` 0.05
     - 20 ps
     - 31.2412 (+0.017 %)
     - 30.7950 (+0.017 %)
     - 23.6261 (+0.012 %)
     - 1.68
   * - reference
     - 0.25 ps
     - 31.2358
     - 30.7897
     - 23.6233
     -

Halving both steps of the Monte Carlo settings moves the three charges by 0.001 to 0.002 %, and at the search's settings halving the 5 ps step moved them by 0.04 to 0.06 %. At the search's own 0.05 % the three samples came out at 31.2489, 30.7980 and 23.6303 fC, 0.022 to 0.023 % above the reference found at that resolution, against 31.2610, 30.8192 and 23.6394 fC (0.060 to 0.092 % above) at the search's settings. A test holds INVx1 sample 43 at the Monte Carlo settings against half their steps, both through the product's deck and search, to within 0.05 % of its charge.

No deck of the runs in Results stopped with "timestep too small", so the rerun's ``trtol`` of 0.05 ran only on the decks of the table above, all of which finished.

On the other four configurations of the full sample, four samples of each took 1.20 (XOR2xp5) to 1.34 (BUFx8) times the CPU of the search's settings, and the nominal cards moved by 0.04 to 0.06 %.

Results
-------

The figures come from runs in an empty build folder with three ngspice jobs, on the code committed as ``c42b774``. ``icspark --jobs 3 montecarlo --sample ci`` took 2.4 minutes wall and 7.0 CPU minutes for its 210 decks, and ``icspark --jobs 3 montecarlo --sample full``, with those decks in its cache, took 15.5 minutes and 43.0 CPU minutes for the other 420. Both ran again at commit ``26e5172``, which changed only the recorded lower end, from the cache and printed the same figures. All 600 samples flip and are confirmed, and no sample was masked, beyond or unconfirmed. Charges are in fC.

CPU time on this machine, which other jobs share, varied by up to half between runs of the same decks. The CI Monte Carlo of the same code took 6.2 and 9.2 CPU minutes in two more runs, and at the search's settings (commit ``b6f14d6``) it took 5.9 and 7.2 CPU minutes in runs next to these. Run one after the other on the same decks, the Monte Carlo settings took 1.12 times the CPU of the search's (table above). In ``.ci/run`` on a clean clone of commit ``31c5704`` the CI Monte Carlo took 8.4 CPU minutes with eight jobs. Run alone later that hour it took 8.8 CPU minutes with eight jobs and 9.2 with two, where the decks of commit ``b6f14d6`` took 7.7 and 7.9, so the new decks took 1.14 and 1.16 times as much. The 7 CPU minutes planned for this part are therefore not met on this machine, and the miss stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - configuration
     - 1 % search
     - nominal card
     - mean
     - standard deviation
     - minimum
     - maximum
     - 5th percentile
   * - INVx1
     - 31.056
     - 31.037
     - 31.012
     - 0.175 (0.57 %)
     - 30.367
     - 31.375
     - 30.759
   * - NAND2xp5
     - 23.499
     - 23.470
     - 23.451
     - 0.142 (0.61 %)
     - 22.946
     - 23.762
     - 23.238
   * - AOI21xp5
     - 20.349
     - 20.330
     - 20.314
     - 0.123 (0.60 %)
     - 19.897
     - 20.596
     - 20.123
   * - XOR2xp5
     - 20.533
     - 20.393
     - 20.377
     - 0.123 (0.61 %)
     - 19.956
     - 20.660
     - 20.186
   * - MAJIxp5
     - 20.349
     - 20.217
     - 20.202
     - 0.123 (0.61 %)
     - 19.787
     - 20.488
     - 20.011
   * - BUFx8
     - 32.781
     - 32.670
     - 32.656
     - 0.148 (0.45 %)
     - 32.258
     - 33.097
     - 32.407

At the search's settings the CI run (commit ``b6f14d6``, ``icspark --jobs 3 montecarlo --sample ci``) gave a mean of 31.030 fC for INVx1 and 23.461 fC for NAND2xp5, 0.057 and 0.039 % higher, with the same standard deviations to within 0.001 fC.

The sensitivities by least squares over the 100 samples and by difference at one sigma agree within 0.003 in every case.

.. list-table::
   :header-rows: 1

   * - configuration
     - NMOS, fit
     - NMOS, difference
     - PMOS, fit
     - PMOS, difference
   * - INVx1
     - 0.1126
     - 0.1114
     - 0.0578
     - 0.0557
   * - NAND2xp5
     - 0.1253
     - 0.1238
     - 0.0459
     - 0.0433
   * - AOI21xp5
     - 0.1269
     - 0.1268
     - 0.0351
     - 0.0341
   * - XOR2xp5
     - 0.1273
     - 0.1268
     - 0.0349
     - 0.0341
   * - MAJIxp5
     - 0.1279
     - 0.1269
     - 0.0337
     - 0.0310
   * - BUFx8
     - 0.0253
     - 0.0247
     - 0.0996
     - 0.0990

A thicker fin raises the critical charge of every configuration. NMOS TFIN weighs more than PMOS TFIN on every configuration but BUFx8's net4. The mean lies below the nominal card's charge by 0.04 to 0.08 %, and the spread is 0.45 to 0.61 % of the mean, nine to twelve times the search's resolution.

The kit's cards do not share one TFIN: it is 6.5 nm at tt, 7 nm at ff and 6 nm at ss, in all eight models of each. The Monte Carlo runs at tt_nominal only.
