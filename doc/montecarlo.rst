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

The nominal critical amplitude is that of the configuration's 1 % search on the kit's own card. The ends may be widened ten times in all, and a bracket widened further fails the deck. The spread of the charge is well under 1 %, so the search resolves it at 0.05 %. Python replays the deck's printed runs through the same steps (``BracketSearch``), and a run that the search would not have made fails the deck. A deck that fails makes the whole stage fail, and no sample is given a default.

The decks run with ``abstol`` at 1e-11 A. With TFIN as a parameter, sample 24 of BUFx8 crawled at tiny time steps in the quiet circuit before the strike, where the same TFIN values written into the card as numbers ran in 3 s. The looser tolerance changed no charge of the 210 CI decks. A deck that stops with "timestep too small" runs once more with ``trtol=1``, as a search does.

Beside the samples, the same search runs on the nominal card and on each factor alone at 1 plus and minus one sigma. The nominal card's charge must lie within the 1 % search's bracket, to the resolution of the Monte Carlo search. The sensitivity of the charge to each TFIN is the relative change of the charge per relative change of TFIN, once by least squares of the charge against both factors over the samples that flip and once by difference between plus and minus one sigma of that factor alone.

Results
-------

The figures come from runs in an empty build folder on eight cores, on the code that was then committed unchanged as ``73d33fd``. ``icspark --jobs 7 montecarlo --sample ci`` took 1.1 minutes wall and 6.7 CPU minutes for its 210 decks, and ``icspark --jobs 7 montecarlo --sample full``, with those decks in its cache, took 3.9 minutes and 25.5 CPU minutes for the other 420. Both ran again at commit ``73d33fd`` from the cache and printed the same figures. All 600 samples flip and are confirmed, and no sample was masked, beyond or unconfirmed. Charges are in fC.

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
     - 31.059
     - 31.059
     - 31.030
     - 0.175 (0.57 %)
     - 30.384
     - 31.397
     - 30.771
   * - NAND2xp5
     - 23.501
     - 23.479
     - 23.461
     - 0.141 (0.60 %)
     - 22.958
     - 23.764
     - 23.247
   * - AOI21xp5
     - 20.351
     - 20.338
     - 20.322
     - 0.123 (0.60 %)
     - 19.899
     - 20.604
     - 20.131
   * - XOR2xp5
     - 20.534
     - 20.401
     - 20.384
     - 0.124 (0.61 %)
     - 19.958
     - 20.669
     - 20.194
   * - MAJIxp5
     - 20.351
     - 20.225
     - 20.209
     - 0.122 (0.61 %)
     - 19.789
     - 20.490
     - 20.020
   * - BUFx8
     - 32.781
     - 32.690
     - 32.670
     - 0.147 (0.45 %)
     - 32.278
     - 33.107
     - 32.427

The sensitivities by least squares over the 100 samples and by difference at one sigma agree within 0.004 in every case.

.. list-table::
   :header-rows: 1

   * - configuration
     - NMOS, fit
     - NMOS, difference
     - PMOS, fit
     - PMOS, difference
   * - INVx1
     - 0.1124
     - 0.1114
     - 0.0582
     - 0.0588
   * - NAND2xp5
     - 0.1246
     - 0.1237
     - 0.0460
     - 0.0433
   * - AOI21xp5
     - 0.1270
     - 0.1239
     - 0.0350
     - 0.0341
   * - XOR2xp5
     - 0.1275
     - 0.1239
     - 0.0352
     - 0.0340
   * - MAJIxp5
     - 0.1273
     - 0.1269
     - 0.0344
     - 0.0340
   * - BUFx8
     - 0.0248
     - 0.0248
     - 0.0991
     - 0.1021

A thicker fin raises the critical charge of every configuration. NMOS TFIN weighs more than PMOS TFIN on every configuration but BUFx8's net4. The mean lies below the nominal card's charge by 0.06 to 0.09 %, and the spread is 0.45 to 0.61 % of the mean, nine to twelve times the search's resolution.

The kit's cards do not share one TFIN: it is 6.5 nm at tt, 7 nm at ff and 6 nm at ss, in all eight models of each. The Monte Carlo runs at tt_nominal only.
