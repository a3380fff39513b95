Design review
=============

Findings R1 to R8 came from a review of the plan before design work, each with its failing case. R9 and R10 were found in ngspice runs of the strike decks while the search was built, R11 and R12 while the wire stage was built, R13 and R14 in the full run of the six cells, and R15 to R17 while the Liberty stage was built. S1 came from a second reading of the plan, and W1 to W3 from the review of the changed wire plan. P1 and T4 came from the third round of the review, after build step 4, and are covered by build step 5. P4 came from the same round and is covered by build step 8, the Monte Carlo. U8 came from the fourth round, an independent re-simulation of a random draw of records after build steps 5 and 8. P2, T1, T2 and T5 came from the third round and U1, U2 and U7 from the fourth, and all seven concern the Liberty for nets of build step 6, which is built as the method ``nets`` but is not CI's library yet, because its CI part exceeds its CPU gate. U3, U4 and U6 came from the fourth round and concern the linear driver model of build step 9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - XOR2xp5 R, A = B = 1, p-hit on net5 at tt_nominal: with no junction current the net reaches several volts, gate tunnelling lifts Y and the receiver flips, so a masked case reads as a flip
     - high
     - junction diode (IS = 1e-17 A) from the struck diffusion to its well rail in every strike deck, and the struck net's extreme voltage in each record
     - ``test_xor2_masked_on_net5_at_every_corner``; ``test_junction_diode_moves_inv_charge_less_than_half_a_percent``
   * - R2
     - INVx1 R, A = 0, p-hit into the high Y: Y rises and no masked status changes, so a polarity swap is not caught by masking alone
     - high
     - labelled cases hold flipping as well as masked configurations, and ``label_mismatch`` counts either disagreement
     - fault ``polarity_swapped``; ``test_struck_net_moves_toward_the_opposite_rail``
   * - R3
     - ``report_dcalc`` prints nothing for the wire arc, and the two delay calculators disagree by more than twice the bound
     - high
     - wire delay read with ``report_edges``, the whole path gated at 10 %
     - build step 5 (dcalc bench), pending
   * - R4
     - CI could not finish: 1,584 searches, repeated by signoff's benches and by each fault at nine corners
     - high
     - cache keyed on the expanded circuit, a fixed CI sample, faults as short tests at tt_nominal, 55-minute limit in ``.ci/run``
     - ``test_cache_key_equals_signoff_bench_key``; the minutes per part printed by ``.ci/run``
   * - R5
     - Liberty of six cells at nine corners does not fit beside the searches
     - high
     - CI characterises three cells on the grid that the full run commits
     - build step 4, pending
   * - R6
     - the pi-swap fault on 100 um of M3 is caught only by the search's rounding
     - medium
     - the fault is planted on 300 um of M3
     - fault ``pi_swapped``, whose test strikes INVx1 Y (A = 0, n-hit) through 300 um of M3 at tt_nominal
   * - R7
     - the Elmore delay written with the pi model is the pi's own, not the net's
     - medium
     - the net's R (C/2 + Crx) is written into the pi file and the SPEF, with Crx from an ngspice run of the receiver
     - ``test_net_elmore_by_hand``; ``test_elmore_comment_holds_the_net_delay``; ``test_crx_of_a_plain_capacitor``
   * - R8
     - a 10 ps maximum step stops ngspice on MAJIxp5
     - medium
     - 5 ps maximum step, compared with 1 ps
     - ``test_five_and_one_picosecond_steps_agree`` (INVx1 Y and NAND2xp5 net6 at tt_nominal)
   * - R9
     - ngspice sets no time-step breakpoint at the start of an EXP source, so a 5 ps step lands inside the 1000 fC pulse and the run stops with "timestep too small" (NAND2xp5 R, A = 0 B = 1, Y, tt_nominal)
     - high
     - an idle PWL source in the strike deck puts a breakpoint at t0
     - the CI sample: 486 searches at nine corners with no failed run
   * - R10
     - the default ``chgtol`` of 10 fC is larger than the charge on any node of these cells, so truncation error does not limit the step while the struck node slews. With the R9 fix alone, ``timestep too small`` still stopped the 1000 fC validation run of INVx1 (Y, A = 0), NAND2xp5 (Y, A = B = 0) and XOR2xp5 (net5, A = 0 B = 1, and Y, A = B = 1) at ff_nominal
     - high
     - ``chgtol = 1e-17`` in the strike deck, with the 5 ps maximum step kept
     - the CI sample, as for R9; ``test_five_and_one_picosecond_steps_agree``
   * - R11
     - trapezoidal integration rings at the junction diode as it turns on: the 1000 fC validation run of NAND2xp5 R (A = B = 0, Y, n-hit) through 100 um of M7 at tt_nominal stopped at 60.9 ps with "timestep too small" at the diode
     - high
     - the strike deck integrates with second-order gear. On three decks that ran with both methods (XOR2xp5 Y, INVx1 Y on 300 um of M3, BUFx8 net4 on 300 um of M3) every search ended on the same lattice amplitude
     - the wire study; ``test_five_and_one_picosecond_steps_agree``
   * - R12
     - the CI sample of the wire stage, with every vector and net on 0, 1 and 3 fF at the nine corners, took 49 CPU minutes against 35
     - medium
     - the 1 and 3 fF loads run at tt_nominal only in CI, and the receiver-alone configurations keep all nine corners. The sample then took 26.1 CPU minutes in ``.ci/run`` on a clean clone of commit 7d0aa9d, after the tests had filled part of the cache. With the six cells, and the 1 and 3 fF loads on every net at tt_nominal, the sample took 40.3 CPU minutes on a clean clone of commit 4032e76 against 40, so the 1 and 3 fF loads now go on Y alone. Every other corner, net and load is in the full run
     - the CPU minutes per part printed by ``.ci/run``; the full run behind ``doc/least_charges.rst``
   * - R13
     - with gear integration the 1000 fC validation run of AOI21xp5 R (A1 = A2 = B = 0, Y, n-hit) through the pi of 300 um of M3 at ff_nominal still stops at 62 ps with "timestep too small" at the junction diode
     - high
     - a strike or width deck that stops with "timestep too small" is run once more with ``trtol=1``. Its record's deck hash names the rerun deck. The first attempt of every other deck is unchanged, so the cache keeps its runs
     - ``test_timestep_stop_at_the_junction_is_rerun``; ``test_timestep_stop_is_rerun_once_with_tighter_control``
   * - R14
     - at tt_low the xp5 cells on 300 um of M3 hold the receiver's input beyond VDD/2 for 1.9 ns at 2 times the ladder's critical amplitude (AOI21xp5 R, A1 = 0 A2 = 1 B = 0, Y), past the strike's stop at 2.02 ns, so the width run printed no second crossing
     - medium
     - a width run whose input crossed VDD/2 once and had not come back is run again with 2 and then 4 times the span from t0 to the stop. An input that is still beyond VDD/2 then fails the configuration
     - ``test_long_width_gets_a_later_stop``; ``test_unfinished_width_gets_later_stops_up_to_the_last``
   * - R15
     - a characterisation transient can stop with "timestep too small" on a fast input ramp, and whether it does can depend on the transients run before it in the same deck. NAND2xp5 R, A at tt_nominal, 10 ps and 11.52 fF stops after the other points of its deck and runs in a deck of its own. XOR2xp5 R, A with B = 0 at tt_nominal, 20 ps and 8.64 fF stops in a deck of its own with the default options, ``reltol=1e-4``, ``chgtol=1e-16``, ``trtol=1`` or ``gmin=1e-15``, and runs with gear integration or ``cshunt=1e-18``. At 10 ps and 2.16 fF the same arc also stops with gear and with ``cshunt=1e-18``, and runs with half the largest step, with ``cshunt=1e-17`` or with gear and ``reltol=1e-5``
     - high
     - a point that stops runs again in a deck of its own, first as it was and then, in turn, with half the largest step, gear integration, gear and a quarter of the step, ``cshunt=1e-17``, and gear with ``reltol=1e-5`` and a quarter of the step. A point that still stops fails the run. The other points of the deck keep their figures
     - ``test_a_stopped_point_reruns_alone_then_with_the_next_solver``; ``test_reruns_are_limited_by_count``
   * - R16
     - the supply current of a settled transient is numerical noise, not leakage: INVx1 R at tt_nominal read from -17.5 nA to +17.5 nA at settled times of a 1 ps step run, against 54 pA at the operating point, so leakage taken from the transient would move the internal energy by up to 25 %
     - medium
     - leakage comes from operating points, one per input state, and the internal energy subtracts the leakage of the state that the edge ends in over the half-period
     - ``test_energy_by_edge``; ``test_internal_energy_against_the_supply_current``
   * - R17
     - Yosys's ``abc -liberty`` stops with "ABC failed with status B" on a library without a buffer cell, which is the CI library of INVx1, NAND2xp5 and AOI21xp5, because ABC's default mapper (``&nf``) needs one
     - high
     - C17 is mapped with the script ``+strash;dch,-f;map,-a;topo``, ABC's classic area mapper, which maps C17 to six NAND2xp5 on the CI library and on the six-cell library alike
     - the Liberty part of ``.ci/run``; ``test_c17.py`` on the six-cell sample
   * - S1
     - BUFx8 R on 300 um of M3, struck on its internal net: a rail-to-rail output stage drives the wire, and the pi's far node may reach VDD/2 for a shorter pulse than the ladder's far end, so the pi's critical charge could be about 8 % low against a 5 % bound
     - medium
     - BUFx8's internal net on 300 um of M3 (A = 0 n-hit, A = 1 p-hit) is in the CI sample at the nine corners. The shortfall does not reach the bound. In the CI sample of ``.ci/run`` on a clean clone of commit 7d0aa9d, the pi's charge error on that net lay between -0.90 % and -4.40 % at the nine corners, worst at ff_nominal and ff_minus10 with A = 0 (ladder 67.92 fC at ff_nominal, ratio 0.880), and the width at 2 times the ladder's amplitude was within +4.17 ps of 290.2 ps (ratio 0.287). This net set the worst charge and width ratios at every corner
     - the ``wire`` bench in ``signoff run``
   * - W1
     - the far-end width taken at 1.2 times the ladder's critical amplitude mostly repeats the charge comparison with a far tighter bound (BUFx8 R, internal net, A = 0, n-hit, 300 um of M3, ff_nominal: +7.8 ps against 6.8 ps)
     - high
     - the width is compared at 2 times the ladder's critical amplitude; the width at 1.2 times is recorded and reported and gates nothing
     - the ``wire`` bench; ``test_width_of_a_known_pulse``; ``test_width_ratio_just_past_each_limit``
   * - W2
     - a net judged floating by its voltage never is: NAND2xp5 R net6 at A = B = 0 has both NMOS channels off and still sits at 3 % to 6 % of VDD through leakage, and AOI21xp5's stack nodes rest within 4 % of a rail
     - medium
     - a net is flagged ``floating`` when every channel that ends on it is off, an NMOS with its gate below VDD/2 and a PMOS with its gate above, judged from the inputs and the operating-point voltages of the states run
     - ``test_floating_from_gate_voltages``; ``test_floating_flag_from_the_operating_point`` (NAND2xp5 net6, AOI21xp5 noxref_6 at A1 = A2 = B = 1); ``test_unstruck_net_gets_a_null_row``
   * - W3
     - lumped loads and wire lengths in one chain count a false load inversion (INVx1 R, A = 0, Y, tt_nominal: 10 um of M3 gives at most 22.47 fC, 3 fF at least 22.88 fC)
     - medium
     - two chains, the lumped loads and the wire lengths of one layer and model headed by the receiver alone, never mixed
     - ``test_lumped_and_wire_chains_are_never_mixed``; ``test_wire_chain_with_a_real_inversion``; ``load_inversions`` of the ``qcrit`` bench
   * - P1
     - the pi model misses on an internal strike through 300 um of M3, and the full run had tested internal nets on wires at tt_nominal only: XOR2xp5 R, A = B = 0, net5 n-hit, the pi's far node has an Elmore delay of 204.5 ps against the ladder's 258.4 ps, and the review's 0.2 % searches put its charge -5.59 % at tt_nominal, -5.92 % at ff_nominal and -5.10 % at ss_nominal
     - high
     - the full sample strikes every vector and net of the R cells on 300 um of M3 at the nine corners, ladder and pi. A net whose pi misses at a tested point stays out of the written pi models and is listed with its errors, and coarse ladders of 2 to 8 sections are struck at every tested point of the net until one passes; the fewest that passes is written as ``NET_rcN.sp``. In the full run (``icspark --jobs 7 run --sample full`` in a clean clone of commit d333b37) the pi missed on 6 of 174 nets, all XOR2xp5's net5 at A = B = 0 on 300 um at the nominal and -10 % supplies: -5.25 % at tt_nominal and tt_minus10, -6.10 % and -6.11 % at ff_nominal and ff_minus10, -5.26 % at ss_nominal and ss_minus10 (1 % search). The pi passed at the three 0.5 V corners (-3.5 % to -4.4 %) and on every other net, BUFx8's internal net included (worst written pi: charge ratio 0.880, width ratio 0.287). Two sections passed on all six nets at every tested point: charge within +1.81 % to +2.73 %, widths within 15.3 ps of 632.6 ps (worst coarse-ladder ratios 0.547 and 0.483)
     - ``test_coarse.py`` (rounds of the search); ``test_fewest_passing_sections_in_both_orders``; ``test_coarse_ladder_just_past_each_bound``; ``test_coarse_ladder_adds_up_to_the_wire``; ``test_coarse_ladder_of_the_ladders_own_count_gives_the_ladders_figures``; the full run's wire corners; the ``wire`` bench on XOR2xp5 net5 at tt_nominal in CI, with ``rc_qcrit`` and ``rc_width``
   * - T4
     - the full sign-off never judged the nets that build step 5 adds: the ``wire`` bench always ran the CI sample, so ``pi_nets_left_out`` read 0 under ``signoff/icspark_full.toml`` while ``signoff/pending`` held a left-out net, and ``check-pending`` read only the CI table
     - high
     - the ``wire`` bench runs the sample that its configuration's command names (``--sample ci``, ``--sample full``); ``check-pending --config`` reads that sample's ``pi_models.csv`` and fails when it is missing or came from another sample; each configuration's ``pi_left_out`` row names its left-out nets, each net keeps its ``wire:`` row, and ``rc_qcrit`` and ``rc_width`` are accuracy rows that never stand in pending
     - ``test_the_wire_bench_runs_the_sample_of_its_configuration``; ``test_check_pending_reads_the_table_of_the_named_sample``; ``test_the_left_out_row_names_every_left_out_net``; ``test_coarse_ladder_rows_are_accuracy_rows``; ``check-pending`` in ``.ci/run``; ``signoff run signoff/icspark_full.toml`` in the same clone, SIGNOFF OPEN with only ``path_delay`` and ``pi_left_out`` open (6 nets at 6 corners), ``rc_qcrit`` 0.547 and ``rc_width`` 0.483 at the six corners that hold a coarse ladder, and ``icspark check-pending --config signoff/icspark_full.toml`` passing there
   * - P4
     - the Monte Carlo of TFIN at the search's 1 % resolution would measure the lattice, not the process: on INVx1 R Y (A = 0, n-hit) and NAND2xp5 R net6 (A = 0 B = 1, n-hit) on 100 um of M3 at tt_nominal, the review's searches at 0.02 % moved the charge by 0.2 to 0.65 % for 5 % of NMOS or PMOS TFIN
     - high
     - each sample's search starts from a bracket of 1/1.02 and 1.02 times the nominal critical amplitude, widened by 1.02 while an end does not hold or flip (ten times at most), bisects to 0.05 % and keeps the confirmation at 0.98 and 1.02 times the result. In the run of commit 73d33fd the standard deviation of the six configurations was 0.45 to 0.61 % of the mean, nine to twelve times the resolution, and the sensitivities by least squares agreed with the differences at one sigma within 0.004
     - ``test_bisection_ends_within_its_resolution_of_a_monotonic_threshold``; ``test_a_bracket_that_holds_no_flip_is_widened_up_to_its_limit``; ``test_both_factors_at_1_give_the_nominal_charge_within_the_search_bracket``; the fault ``tfin_not_substituted``; ``icspark montecarlo --sample ci`` in ``.ci/run``
   * - U8
     - the Monte Carlo's 0.05 % resolution was finer than its time step's accuracy: INVx1 R Y (A = 0, n-hit) sample 43 on 100 um of M3 gave 31.2610 fC in the project and 31.2385 fC from separately written decks converged at 0.5 to 5 ps, and the project's own deck at a 1 ps step flipped at the amplitude that its 5 ps gear run held, a common bias of +0.07 % that left the spread alone (sample 43 less sample 88: 0.442 fC against 0.444 fC)
     - medium
     - the Monte Carlo decks and their nominal searches keep gear and the 1 ps step, and set ``chgtol`` 1e-21, ``trtol`` 0.2 and a 20 ps largest step, so that the error control sets the step while the strike acts (``doc/montecarlo.rst``, Time step). On INVx1 samples 43 and 88 and NAND2xp5 sample 43, bisected to 0.005 %, the 5 ps step lay +0.060 to +0.088 % from a 0.25 ps reference and the new settings +0.023 to +0.027 %, and halving both steps moved them by 0.001 to 0.002 %. The resolution stays 0.05 %, and the decks took 1.12 times the CPU of 5 ps
     - ``test_halving_the_time_steps_moves_sample_43_by_less_than_the_resolution``; ``test_the_sample_decks_run_at_their_own_time_steps_and_the_search_at_its_own``; ``icspark montecarlo --sample ci`` in ``.ci/run``
   * - P2
     - an NLDM library made with a straight ramp and a 320 ps slew index times a net's path high, mostly in the receiver's arc: at tt_nominal the receiver's arc of INVx1 on 300 um of M3 is 16.5 ps (rise) and 17.6 ps (fall) high at ngspice's own far-end slew, and 104.9 ps high on the falling edge at ss_low, where the far-end slew of 1307 ps is extrapolated past 320 ps and the load INVx1 (0.55 to 0.68 fF) lies below the smallest load of 0.72 fF
     - high
     - the library for nets (``icspark liberty --method nets``): slew index 5 to 2560 ps, 0.25 fF before the kit's loads, ``max_capacitance`` and ``max_transition`` from the indices, and INVx1's normalised output waveform as the input edge and as ``normalized_driver_waveform``. ``python -m icspark.receiver`` splits the receiver arc's error, and on the ramp library it gives the figures of issue 15 to 0.1 ps. The method is not CI's library yet (U1)
     - ``test_receiver.py``; ``test_nldm.py`` (driver waveform, limits); pending ``plan:liberty:nets``
   * - T1
     - pin capacitance measured under switching changes nothing, and a partial-edge figure fails signoff: INVx1 R at tt_nominal gives 0.6151 fF as charge over swing under four slews and loads, and 0.45 to 0.48 fF as charge to the 50 % point
     - high
     - pin capacitance stays charge over swing in both methods, and the load INVx1's own effect stays in the path's error until CCS receiver capacitances (build step 12)
     - signoff's capacitance comparison in ``.ci/run``
   * - T2
     - a 1280 ps index does not hold the far-end slew of 300 um at the low corners: INVx1 R on 300 um of M3 at ss_low, 40 ps input, rises at the far end in 1307 ps
     - medium
     - index 1 of the library for nets ends at 2560 ps, and input pins carry ``max_transition`` so that OpenSTA reports a slew past the table
     - ``test_sta_limits.py``; the far-end slews of the dcalc bench (build step 7)
   * - T5
     - the CI Liberty budget was about half of what the code implied: five cells on a longer index at a fixed step came to about 41 CPU minutes against 20
     - medium
     - the nets method sets the step by ngspice's truncation-error control rather than by a share of the output transition. Its CI part still measured 36.8 CPU minutes cell by cell before growth and 50.0 on the grown grid (U1), so it is not CI's library
     - the CPU minutes per part printed by ``.ci/run``; pending ``plan:liberty:nets``
   * - U1
     - a largest step of a twentieth of the output transition put the CI Liberty past its budget, and a coarse step alone missed the slew (XOR2xp5 A, B = 0, 2560 ps, 0.25 fF, tt_nominal: 21 % high at 20 ps with the default ``chgtol``)
     - high
     - the nets method's decks set ``chgtol=1e-18 reltol=1e-4 trtol=0.5`` and a 64 ps largest step. ``python -m icspark.arcstep`` judges settings on five arcs at both ends of both indices, two inner points and a 0.5 V corner against a uniform 0.05 or 0.1 ps step (``doc/liberty.rst``, Library for nets). A largest step tied to the slew did not lower the worst error and cost four to eight times the CPU, so it is not used. The CI part of the library, 11,430 points, took 36.8 CPU minutes cell by cell before growth and 50.0 on the grown grid against the gate of 20, because the waveform's fifteen breakpoints an edge and the doubled loads of U7 add to the time points, and the gate is not eased
     - ``test_the_step_settings_against_a_fine_uniform_step`` (INVx1, XOR2xp5, BUFx8); ``test_arcstep.py``; pending ``plan:liberty:nets``
   * - U2
     - the SPEF reading check would link through a Liberty that does not exist yet, because ``.ci/run`` runs the tests and ``icspark run`` before ``icspark liberty``
     - high
     - R nets link through the committed ``samples/icspark_R_tt_nominal.lib`` and must read with no Liberty warning; L and SL nets keep the kit's Liberty until build step 10, and ``plan:sta:own_liberty`` is narrowed to them
     - ``test_spef.py`` on a clean build folder; ``icspark run`` in ``.ci/run``
   * - U3
     - a forced ramp's charge includes the restoring current, so the driver model's C would read about 2.5 times high: INVx1 R at tt_nominal, A = 0, Y carries about 75 uA at VDD/2 against about 0.6 fC stored, and with a time constant near 4 to 8 ps against a 164 ps pulse a factor of 2 in C barely moves the prediction, so a check of the prediction alone does not see it
     - high
     - C is the charge of a ramp and a 300 ps hold less the DC current at each voltage, from a DC sweep of the same deck (``doc/driver.rst``). C with 3 fF on Y less C with none is held to 3 fF within 2 % (2.955 fF), C against the Liberty pin plus the cell's own net by small-signal capacitance within 25 % (0.809 against 0.898 fF), and the slope against load to a hand calculation within 5 % (0.176 against 0.178 fC/fF)
     - ``test_driver_sim.py``: ``test_added_load_reads_as_its_own_capacitance``, ``test_capacitance_against_the_liberty_pin_and_the_own_net``, ``test_slope_against_a_hand_calculation``
   * - U4
     - an internal net would be given the output's wire, load and receiver: on BUFx8's net4 with 300 um of M3 on Y, the pi (7.7 fF, 5.2 kohm, 38.5 fF) and the receiver hang on Y while net4 drives only the output stage's gates
     - medium
     - on an internal net the linear network is the struck net alone, its C taken by forcing it with the receiver on Y and no load; slopes against load are compared on outputs only, and the summary keeps outputs and internal nets apart
     - ``test_internal_net_ignores_the_output_load_and_wire``; ``test_summary_keeps_outputs_and_internal_nets_apart_and_names_the_worst``
   * - U6
     - the driver model had no place in CI's budget: the planned parts summed to 87 CPU minutes, and the model added 3 more against a plan under 90
     - medium
     - G and C once per cell, flavour, corner, vector and net, not per load, in one deck each, and the receiver's share only where an output drives a wire. The model is planned at 2 CPU minutes of CI's sample part, and ``.ci/run`` prints its CPU minutes beside the sample's
     - the driver model's CPU minutes printed by ``icspark run`` and kept in ``run.json``; the CPU minutes per part printed by ``.ci/run``
   * - U7
     - a CI net's load lies past its driver's ``max_capacitance``: INVx1 on 300 um of M3 with its receiver loads its driver with 46.80 fF against INVx1's last kit point of 46.08 fF, and NAND2xp5, AOI21xp5, XOR2xp5 and MAJIxp5, whose kit index ends at 23.04 fF, drive the same net in the full run
     - medium
     - in the library for nets the kit's index is doubled at its end until it holds the largest timed load, once for INVx1 and twice for the xp5 cells (92.16 fF each); BUFx8's ends at 368.64 fF. The five nets stay a listed miss of the ramp library
     - ``test_net_loads.py`` against ``plan:liberty:net_loads``
   * - V1
     - whole timed paths through the written SPEF and ramp library miss 10 % against ngspice: XOR2xp5 R, 100 um of M3, tt_nominal, A falling, within the library's limits
     - high
     - the dcalc bench, build step 7, not built
     - pending ``path_delay``
