# Icspark

Icspark finds the critical charge of a particle strike on an ASAP7 standard cell whose output drives a wire. The strike is the double-exponential current of the Quasar paper, injected at the struck diffusion of an extracted cell netlist, and the charge is found by the paper's layer-1 search (electrical validation, bisection to 1 % and confirmation at 0.98x and 1.02x) in ngspice with the kit's BSIM-CMG cards. The wire between the struck cell and its receiver is either a full RC ladder or the three-moment pi model reduced from it, and the pi model of a net is written only where its critical charge and far-end pulse width match the ladder's. Where the pi model misses, the net gets a coarse ladder instead: the fewest pi sections, from 2 to 8, whose critical charge and far-end width match the ladder's at every tested point of the net. SPEF and ladder subcircuits are written for every net, with the pi or the coarse ladder. The cells are the kit's INVx1, NAND2xp5, AOI21xp5, XOR2xp5, MAJIxp5 and BUFx8 in the R, L and SL flavours. The R cells are also characterised in ngspice into an NLDM Liberty library per corner, with Verilog models, for OpenSTA and Yosys. What is not built yet stands in `signoff/pending`.

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind, from the project's root:

| command | what it does |
|---|---|
| `make run` | creates `.venv`, installs the package and runs `icspark run --sample ci`, the embedded default sample |
| `make test` | creates `.venv`, installs the package with pytest and runs the tests |

`make setup` alone creates `.venv` and installs the package. The `icspark` command is installed in `.venv/bin`, which is not on `PATH`, so it is called as `.venv/bin/icspark`, or as `icspark` once `source .venv/bin/activate` has been run in the shell. The global options `--build` (the build folder, `build` by default) and `--jobs` go before the subcommand, and the subcommand's own options after it:

```
.venv/bin/icspark --build build2 --jobs 2 run --sample ci --cell INVx1
```

Placed after the subcommand, as in `icspark run --build build2`, they are refused as unrecognized arguments.

The kit is found through two variables. `PDK_ROOT` must name the folder that holds the process kit's `asap7` folder (`/opt/pdk` on this project's machines), and `FLOW_HOME` the flow folder of OpenROAD-flow-scripts, which holds `platforms/asap7` (`/opt/orfs/flow`). ngspice must be on `PATH` with OSDI support, and OpenSTA as `sta`.

Both commands run one ngspice process per core. `make run JOBS=N` and `make test JOBS=N` run N at once, as `icspark --jobs N` does, and N must be a whole number of at least 1. In `.ci/run` on a fresh clone of commit a96cc50 with an empty build folder, on eight cores, set-up and `make test` took 3.8 minutes (6.2 CPU minutes) and `icspark run --sample ci` 5.6 minutes (36.4 CPU minutes). `make run JOBS=2` on a fresh clone of commit 1d7f518, whose searches are the same, took 18.4 minutes (35.4 CPU minutes, set-up included) with two ngspice runs at once, on an eight-core machine that ran other work beside it. Both use the same `build/` folder and share its cache, so whichever runs second finds most of its runs there.

`icspark run` and `icspark liberty` take `--cell`, `--flavour` and `--corner`, each repeatable, to run only that part of the sample, for example `icspark run --cell NAND2xp5 --corner ss_low`. A name that the sample does not hold fails with the names it does. The records, `run.json`, `pi_models.csv`, the Liberty's comment and `report.json` name the selection that made them. A selected run replaces the tables in its build folder and says so when they came from a whole sample, so give it another `--build` to keep both. `icspark check-pending` refuses a `pi_models.csv` written by a selected run, or by a run of another sample than the one that its configuration names.

One run at a time writes to a build folder. A run holds `build/lock` while it works, and a second `icspark run` or `icspark liberty` on the same folder is refused with the first one's command and process id. A lock left by a run that died is taken over. Every table and cache entry is written to a temporary file and renamed into place. A full disk, or a folder that takes no file, stops the command with one line that names the file and the error, and exit code 2. The temporary file is removed and the file it was to replace is left as it was, so running again once there is room gives the same results. Ctrl-C stops a run within about a second: queued runs are cancelled, the running ngspice processes are ended, finished runs stay in the cache, and the command prints what it kept and exits with 130. SIGTERM, which `timeout` sends, stops a run in the same way and exits with 143. On a terminal a bar shows progress, and in a log each step prints a line at every tenth of its runs.

`icspark deck HASH` writes out the deck of a record's `deck_hash` or `width_hash` from the cache, and needs neither kit variable.

Every transient is bounded by a count of time points, never by seconds. Each `tran` is preceded by ngspice's `stop after N`, where N is 20 times the points that the transient would take at its largest step. The Monte Carlo's decks, whose error control steps far below their 20 ps largest step, count at their 1 ps print step instead. In `.ci/run` at commit b6f14d6 no transient took more than 1.24 times those points. A transient that reaches its bound is reported as "interrupted by the point bound", and it is run again as a deck that stopped with "timestep too small" is.

A deck that ngspice runs to its end and fails is cached as a failure, with its reason and its log, so the next run reports the same failure without running the deck again and writes its log back to `build/failed/`. This covers a time step too small, on which ngspice exits with code 1, and a run that exits with code 0 but misses or garbles a figure. A run that was ended by a signal, one that stopped at its point bound, one that printed an error line or exited with another code (which the machine rather than the deck may cause), and one that could not be started or written are never cached, and run again next time.

Each cache entry in `build/cache/` starts with the SHA-256 of its own text, and a failure's text starts with its reason line (`# failed: ...`), which no figure line can. An entry whose checksum does not match, that is not text, or that lacks a figure its run must print, is reported as damaged in one line naming it, moved to `build/failed/` with a `.reason` file beside it, and run again. Nothing more needs to be done. If the same entries are reported again and again, something other than icspark is writing into `build/cache/`. Entries written before the checksum was added are all reported once and run again.

| sample | what runs |
|---|---|
| `ci` | the six cells in R on the receiver alone: Y at every vector and every labelled configuration at the nine corners, and every vector and net at tt_nominal, where Y also gets 1 and 3 fF; Y at every vector in L and SL at tt_nominal; Y at one high and one low vector of INVx1, NAND2xp5, XOR2xp5 and BUFx8 on 100 um of M3, and INVx1's Y and BUFx8's internal net on 300 um of M3, each through the ladder and the pi, at the nine corners; XOR2xp5's net5 at A = B = 0 on 300 um of M3 at tt_nominal, whose pi model misses, so that CI writes a coarse ladder |
| `wires` | the wire study: the six cells in R, every vector and net at tt_nominal, on M3 at 10, 30, 100 and 300 um and on 100 um of M2, M4, M5, M6 and M7, ladder and pi |
| `full` | every cell, flavour, corner, vector and net with 0, 1 and 3 fF; the wire study; every vector and net of the R cells on 300 um of M3 at the nine corners; Y at every vector on 100 um of M3 in R at the nine corners, and on 100 and 300 um in L and SL at tt_nominal |

In every sample, a net whose pi model misses at any tested point is struck again through coarse ladders of 2, 3 and more sections, up to 8, at every tested point of the net, and the first count that passes is written.

The cells are INVx1, NAND2xp5, AOI21xp5, XOR2xp5, MAJIxp5 and BUFx8, and the receiver and its load are INVx1 of the struck cell's flavour. `icspark least` writes the page of least critical charges from the records and `run.json` of the last run, with each cell's nets read from the kit's netlist. Only a table of the whole full sample (`icspark run --sample full`) gives the committed `doc/least_charges.rst`. From any other table the page is written to `build/least_charges.rst`, one line says so and the committed page is left as it was, and `--out doc/least_charges.rst` is refused with one line.

## Outputs

Every output is written into the build folder, `build/` unless `--build` names another. Each command writes its own folders there:

| command | folders |
|---|---|
| `icspark run` | `qcrit/`, `nets/`, `models/` (the driver model), `plots/` (the pi and coarse-ladder histograms and the driver model's plots) and `misses.txt` |
| `icspark montecarlo` | `models/`, `montecarlo/` and its histograms in `plots/` |
| `icspark liberty` | `lib/` |

All three stage the kit's cell netlists and corner headers in `kit/`, and share the run folders, the cache and the failures:

| folder | content | may be deleted |
|---|---|---|
| `build/runs/workerN/` | the folder in which worker N runs ngspice, with its `.lock` and the `.spiceinit` that loads the kit's OSDI model; the deck and log of the run in progress and of every run that failed, named by the first 16 digits of the deck hash | whenever no icspark command uses the build folder; the next run makes it again |
| `build/cache/` | per deck hash, an entry (`HASH.out`) with the run's figures, or with its failure's reason and log, and the deck (`HASH.sp`) | whenever no command uses the build folder; every deck then runs again, and `icspark deck` finds none of the earlier hashes |
| `build/failed/` | per failed run, its log (`HASH.log`) and the path of its deck in its run folder (`HASH.run`); damaged cache entries (`HASH.out`) with their reason (`HASH.reason`) | whenever no command uses the build folder; a cached failure writes its log back on the next run |

A run's deck and log are removed from its run folder once its result is in the cache, so after a run with no failures each run folder holds only its `.lock` and `.spiceinit`. A run that fails keeps both, and `build/failed/HASH.run` names the deck, which can be run again by hand with `ngspice -b` in that folder, where the `.spiceinit` loads the model. When the same deck later runs to its end, its files and its `.run` file are removed, together with any copy that an earlier failure or an interrupt left in another worker's folder. `make test` runs its decks in a temporary folder of its own and keeps its failures there, so it leaves nothing in `build/runs/` or `build/failed/`, but it reads and fills `build/cache/`.

| file | content |
|---|---|
| `build/qcrit/qcrit.csv`, `qcrit.json` | one record per configuration; `qcrit.json` holds the records under `records` and the strike pulse under `pulse` |
| `build/qcrit/least.csv` | least critical charge per cell, flavour, corner and polarity on the receiver alone, with its vector and net and the nets and vectors that it covers (columns below) |
| `build/qcrit/run.json` | the run's command, commit, date, selection, the strike's pulse, minutes and counts of records by status |
| `build/nets/NET_ladder.sp` | ladder subcircuit of the net, ports `near` and `far` |
| `build/nets/NET_pi.sp` | pi subcircuit of the net, with the net's Elmore delay in its comment lines; absent when the pi model missed |
| `build/nets/NET_rcN.sp` | coarse ladder of N pi sections, R/N with C/2N at both ends, written only for a net whose pi model missed, with the fewest sections that pass |
| `build/nets/NET.spef`, `NET.v` | SPEF of the ladder, and the netlist that OpenSTA reads it with |
| `build/nets/pi_models.csv` | every net and its corner, whether its pi model is written or left out, its worst charge and width ratios and its errors; for a net whose pi missed, whether a coarse ladder is written (`rc_model`), its sections (or 8 when none passes), its ratios and errors (`rc_errors`, which also gives the counts that missed); and the run's selection |
| `build/plots/pi_charge_error.png`, `pi_width_error.png` | histograms of the error over its bound of the pi models and, beside them, of the coarse ladders (the chosen count, or 8 sections where none passes), with their counts in a CSV beside each (`pi_count`, `rc_count`); every record past the bound is named under the axes, worst first |
| `build/misses.txt` | the list of misses, also printed at the end of every run |
| `build/models/driver.csv` | the linear driver model of every struck configuration on a lumped load, ladder or pi: the restoring conductance (`g_us`), the net's capacitance with the receiver and no load (`c_ff`), the network's near node (`c_node_ff`) and, on an output's wire, the pi's resistor and far node with the receiver (`r_kohm`, `c_far_ff`), the slowest time constant, the predicted and searched charge and their ratio, the predicted and searched slope against the 0, 1 and 3 fF loads (fC/fF), and where the net is not modelled, the reason; `kind` is `output` or `internal` |
| `build/models/driver_summary.csv` | per cell, flavour, corner and kind: the configurations compared, the median and worst ratio of predicted to searched charge (the worst is the farthest from 1, a factor too high counting as much as the same factor too low) with its configuration, and the median predicted and searched slopes |
| `build/plots/driver_charge.png`, `driver_load.png` | predicted against searched charge at each corner, outputs and internal nets apart, and the charge against the lumped load for the least-charge vector of each cell's output in R at tt_nominal, searched points and predicted line |
| `build/models/montecarlo.csv` | one record per Monte Carlo deck: configuration, sample number (0 for the nominal card and the one-sigma points), both TFIN factors and values, status, charge, bracket, widenings, runs and deck hash |
| `build/models/montecarlo_summary.csv` | per configuration: the 1 % search's charge, the nominal card's charge at 0.05 %, the samples that flip, mean, standard deviation, minimum, maximum and 5th percentile, the samples that were masked, beyond or unconfirmed, and each TFIN's sensitivity by least squares and by difference at one sigma |
| `build/plots/montecarlo_CONFIGURATION.png` | histogram of the samples' critical charges, titled by cell, flavour, vector, net, polarity, corner and wire, with the mean, one standard deviation either side, the 5th percentile and the nominal card marked |
| `build/models/montecarlo_run.json` | the Monte Carlo run's command, commit, sample, date, deck count and wall and CPU minutes |
| `build/montecarlo/` | the model card with TFIN as a parameter, and each sample's header |
| `build/lib/icspark_R_CORNER.lib` | the Liberty of the characterised cells at one corner |
| `build/lib/report.json` | the Liberty run's command, commit, selection, minutes, each arc's grid, points and rounds, and C17's mapping and worst path per library |
| `build/lib/grids.json` | the grid of every arc and corner after a full run, and the arcs left out with their worst miss |
| `build/lib/c17/LIBRARY/` | C17's Yosys script, mapped netlist, truth-table runs and OpenSTA script and log |

NET names the cell, flavour, corner, layer and length, for example `BUFx8_R_ff_nominal_M3_300um`. OpenSTA reads every SPEF with its netlist and must annotate the SPEF's total capacitance on the net with no warning. R nets link through the committed `samples/icspark_R_tt_nominal.lib`, which exists before any Liberty part runs, and L and SL nets through the kit's Liberty until their own exists. The wire's R and C per micron are read from the platform's RC file named by `SET_RC_TCL`, for M2 to M7. The ladder has one pi section per 3 um and at least 10. The net's Elmore delay is R (C/2 + Crx), where Crx is the receiver's input capacitance measured by an ngspice run at each flavour and corner.

A record holds the configuration (cell, flavour, corner, vector, struck net, polarity, load or wire), the struck net's state and operating-point voltage, its status, the critical charge in fC with the search's bracket, the run count, the deck hash and the selection of the run that made it (`whole sample ci`, or the cells, flavours and corners kept). A wire record's `model` is `ladder`, `pi` or `rc` (a coarse ladder), and `sections` holds the pi sections of a ladder or coarse ladder. A wire record also holds the receiver input's far-end pulse width at 2 times the ladder's critical amplitude (`width_ps`, which is compared) and at 1.2 times (`width_12_ps`, which is only reported). The table has a row for every cell, flavour, corner, vector and net of the sample.

| status | meaning |
|---|---|
| `flip` | a confirmed critical charge |
| `masked` | the 1000 fC validation pulse moves the receiver output less than 10 % of VDD; the charge is null |
| `beyond` | the output moves but does not flip at 1000 fC; listed as a miss |
| `unconfirmed` | 0.98x flipped or 1.02x did not; listed as a miss |
| `unstruck` | the net has no diffusion of the sensitive polarity (a high net with no NMOS terminal, or a low net with no PMOS terminal); no strike runs, the charge is null, and `deck_hash` names the states run |

A net is high when its operating-point voltage is above VDD/2, and it is struck as an n-hit; a low net is struck as a p-hit. The `floating` column is true when every transistor channel that ends on the net is off at the vector, judged from the gate voltages at the operating point. Such a net rests near a rail through leakage (NAND2xp5 net6 at A = B = 0 sits at 3 % to 6 % of VDD), so its voltage alone does not show it.

The strike's current starts 50 ps into the transient and has a rise time constant of 50 ps and a fall time constant of 164 ps. `run.json` carries the three under `pulse`, and the page of least critical charges repeats them.

`least.csv` has a row for each cell, flavour, corner and polarity with a confirmed flip on the receiver alone.

| column | content |
|---|---|
| `cell`, `flavour`, `corner` | the group whose least charge the row gives |
| `vdd`, `temp` | the corner's supply (V) and temperature (C) |
| `extrapolated` | `True` when the corner's temperature lies outside -40 to 125 C, so that the result is read as extrapolated; the nine corners run at 0, 25 and 100 C and give `False` (the same column in `qcrit.csv` has the same meaning) |
| `polarity` | `n-hit`, the least over the covered points where the net is high, or `p-hit`, where it is low |
| `charge_fc` | the least confirmed critical charge of the polarity (fC) |
| `vector`, `net` | the input vector and the struck net of that charge |
| `covers` | the nets and vectors of the group struck on the receiver alone, against the cell's nets in the kit's netlist: `every net at every vector`, `Y at every vector`, or each net with the vectors at which it was struck |
| `model`, `layer`, `length_um`, `load_ff` | `lumped`, empty, 0 and 0, the receiver alone |
| `deck_hash` | the record's deck, which `icspark deck` writes out |
| `selection` | the selection of the run |

The CI sample strikes every net only at tt_nominal in R. At the other corners of R its rows cover Y and the labelled cases, and in L and SL they cover Y alone, so their least charges need not be those of the whole cell. INVx1, whose only net is Y, covers every net wherever it runs.

`icspark run` also measures the linear driver model of every struck net and vector of its table and prints the median and worst ratio of predicted to searched charge per cell, flavour and corner, outputs and internal nets apart, with the model's CPU minutes, which `run.json` keeps under `driver`. The model is only compared and never gated. `doc/driver.rst` gives the method and its checks.

The labelled cases (`tests/cases/labelled.csv`) and the restoring-network orderings (`tests/cases/orderings.csv`) are checked on every run that holds their configurations. The labels and orderings of R also apply to L and SL wherever the flavour's netlist has the same devices and nets. A pair whose stronger restoring network does not need more charge is printed on the list of misses and does not fail the run.

`icspark results` writes the results page of the reference manual, `doc/results.rst`, in the same way as `icspark least`. It reads `qcrit/run.json`, `qcrit/least.csv`, `qcrit/qcrit.csv` and `nets/pi_models.csv` of the build folder, the Monte Carlo and driver summaries in `models/`, and the full sign-off's `signoff/icspark_full/report.json` (`--signoff` names another report). The page holds summary tables only. Only the tables of the whole full sample give the committed page, and from any other tables it goes to `build/results.rst`. A missing, empty or garbled input stops the command with one line that names the file, and it exits with 2. The Monte Carlo summary is the exception: when it is absent, its section says that it was not generated and why, and so does the driver summary of a run whose `run.json` records no driver stage. The Monte Carlo section names its run from `models/montecarlo_run.json`. The full run's pages are made in one build folder by `icspark run --sample full`, `icspark liberty --sample full`, `icspark montecarlo --sample full` and `signoff run signoff/icspark_full.toml`, in that order, and then `icspark results`.

A deck that stops with "timestep too small" or at its point bound is run once more with `trtol=1`, and a width run whose input is still beyond VDD/2 at the stop is run again with 2 and then 4 times the span after t0. A run that still fails, or prints an unexpected line, makes no record. It is listed as a miss, and the run exits non-zero.

## Monte Carlo

`icspark montecarlo --sample ci` finds the critical charge of the least-charge configuration of INVx1 (Y at A = 0) and of NAND2xp5 (net6 at A = 0 B = 1), both n-hit in R at tt_nominal on 100 um of M3 through the ladder, over 100 samples of fin thickness. `--sample full` adds the least-charge configuration of AOI21xp5, XOR2xp5, MAJIxp5 and BUFx8 from `doc/least_charges.rst`. The corner's card is copied into `build/montecarlo/cards/` with the `tfin` of every `nmos_*` model written as `{tfin_n}` and of every `pmos_*` model as `{tfin_p}`, and nothing else changed. Each sample scales the two by factors drawn from a normal distribution of 5 % standard deviation (`numpy.random.default_rng(1)`, NMOS then PMOS), and a draw beyond 3 sigma is drawn again.

Each sample is one deck whose `.control` loop searches as the critical-charge search does, with its own bracket. After the validation pulse it tries the two ends of a bracket of 1/1.02 and 1.02 times the nominal configuration's critical amplitude from the 1 % search, widens an end by 1.02 while it does not hold (or flip), at most ten times in all, bisects to 0.05 % and confirms at 0.98 and 1.02 times the result. The deck's runs are replayed in Python, and a run that the search would not have made fails it. The decks run with `abstol` at 1e-11 A, because with TFIN as a parameter a sample of BUFx8's net4 crawled at tiny time steps before the strike, where the same values written into the card as numbers ran in 3 s. The looser tolerance changed no charge of the CI run. The decks keep the search's gear integration and 1 ps time step but tighten the truncation error control to `trtol` 0.2 and `chgtol` 1e-21, with a largest step of 20 ps. At the search's own 5 ps largest step the charges of three samples lay 0.06 to 0.09 % above a 0.25 ps reference, more than the 0.05 % resolution. At the Monte Carlo's steps they lie 0.02 to 0.03 % above it, halving both steps moves them by less than 0.002 %, and a deck of the CI configurations takes 1.12 times the CPU that it takes at the search's steps. A deck that stops with "timestep too small" runs once more with `trtol=0.05`. A deck that fails, or a bracket widened past its limit, fails the stage. Beside the samples, the nominal card and each factor alone at plus and minus one sigma run through the same search, for the sensitivities by difference and to check that the nominal card's charge lies in the bracket of the 1 % search, which runs with the same steps. The figures of a run are in `doc/montecarlo.rst`.

## Liberty

`icspark liberty --sample ci` characterises INVx1, NAND2xp5 and AOI21xp5 in R at the nine corners on the committed grid (`liberty/grids.json`), and `icspark liberty --sample full` characterises the six cells and grows the grid. These are the ramp library, CI's. `--method nets` selects the library for nets described below, whose CI sample is INVx1, NAND2xp5, AOI21xp5, XOR2xp5 and BUFx8 and whose grid, grown by its full run, is committed as `liberty/grids_nets.json`. A method whose grid is missing stops before any simulation. Each run writes `build/lib/icspark_R_CORNER.lib`, maps C17 onto each library and times it, and writes `build/lib/report.json`. A run that selects cells does not map C17, which needs the sample's cells, and its `report.json` says so. The committed grid is checked when it is read. Every index must be non-empty, positive and strictly increasing, and a bad plan stops the run before any simulation, naming the arc. The cells are the very netlists that the search strikes, from the kit's `.sp` with the kit's cards.

| quantity | how it is measured |
|---|---|
| input ramp | straight, from rail to rail, whose 10 % to 90 % time is index 1 (5 to 320 ps in steps of two); in the library for nets, the waveform of `liberty/waveform.json` scaled so that its 10 % to 90 % time is index 1 (5 to 2560 ps) |
| load | a plain capacitor on Y, at the kit's load index for the cell's drive (index 2); in the library for nets, 0.25 fF and then the kit's index, doubled at its end until it holds 300 um of M3 and its receiver (92.16 fF for every cell but BUFx8) |
| limits | `max_transition` on each input and `max_capacitance` on the output, the last points of the indices, so that OpenSTA reports a net that leaves the tables |
| delay | input at 50 % to output at 50 % |
| transition | output from 10 % to 90 % (rise) or 90 % to 10 % (fall) |
| internal energy | supply charge times VDD over the half-period that holds the edge, less the leakage of the state it ends in, and less the load's C VDD^2 when the output rises (`rise_power`, `fall_power`, fJ) |
| pin capacitance | charge over swing of the pin's source over a 20 ps ramp, rise and fall apart, with the other inputs at the first state that lets the pin move the output and the smallest load on Y |
| leakage | supply current times VDD at the operating point of each input state (`leakage_power` with `when`); `cell_leakage_power` is their mean |
| area | the macro's `SIZE` in the kit's LEF |

Units and thresholds are those of the kit's Liberty header (ps, fF, V, mA, kohm, pW, 50 % and 10 % to 90 %). The library header holds the corner's supply, temperature and the kit's `nom_process`. One timing group is written per input, and an input that the side inputs can enable in more than one way (AOI21xp5's B, XOR2xp5, MAJIxp5) gets one group per side state, with `when` and `sdf_cond`, each characterised at its own state.

One transient gives both edges of a grid point: the input rises, the output settles, then the input falls. Every point of an arc runs in one ngspice deck. Two points of each arc (the smallest transition at the smallest and the largest load) are run first, and their output transitions set the settling time of every point and, in the ramp library, its largest step, a thirtieth of the expected output transition within 0.5 to 20 ps. A point whose output is more than 1 % of VDD from its rail at the end of either half runs again with 4 and then 16 times the settling time. A point that stops with "timestep too small" or at its point bound runs again in a deck of its own, first as it was and then, in turn, with half the largest step, with gear integration, with gear and a quarter of the step, with a 10 aF shunt capacitor on every node (`cshunt=1e-17`), and with gear, `reltol=1e-5` and a quarter of the step. The output's crossings are its last ones within each half, so that a dip before the edge (XOR2xp5's B at low supply) is not taken for the edge. A deck that reaches a point bound has printed figures from a cut waveform, so none of its points is taken, and each runs again alone. The summary line gives the arc runs that failed, as the progress lines count them, and the points that a rerun recovered, and `report.json` holds the same counts under `reruns`. A point that still fails after every rerun stops the stage.

The library for nets takes its input edge from `icspark waveform`, one ngspice run of INVx1 at tt_nominal under a 20 ps ramp into 5.76 fF. The rising output's crossings at 1, 2, 5, 10 to 90 in steps of ten, 95, 98 and 99 % are written to `liberty/waveform.json`, the first and last taken as 0 and 1 and the times divided by the 10 % to 90 % time, so that 0 to 1 takes 1.84 slews. The fall is its mirror image. Each library of the method carries the same points as Liberty's `normalized_driver_waveform`. Its arc decks set the time step by ngspice's truncation-error control (`chgtol=1e-18 reltol=1e-4 trtol=0.5`, largest step 64 ps), and `python -m icspark.arcstep` judges step settings against a uniform 0.05 or 0.1 ps step on five arcs. `python -m icspark.receiver --liberty LIB --edge ramp|waveform` splits the error of the receiver's arc on five CI nets into the far-end waveform, the load INVx1 and the table. `doc/liberty.rst` gives the figures. The library for nets is built in its own folder, `icspark --build build-nets liberty --method nets --sample full`, and judged outside CI by `signoff run signoff/icspark_nets.toml --only logic,liberty,arcs,reference`.

The full run grows the grid. Besides the 7 by 7 grid it simulates the point midway between each pair of neighbouring grid values in both indices and at the centre of each grid cell. A point is added to the index where linear interpolation of the grid misses a delay or transition there by more than 5 % or 2 ps, whichever is larger, and the new points and their midpoints are simulated in the next round. An arc that still misses after the third round is left out of the written library and listed with its worst miss. The grid of each arc and corner is written to `build/lib/grids.json`, which is committed as `liberty/grids.json` for CI. The full run on the code of commit 9776315 added no point, so every committed grid is 7 by 7, and the full run at commit d333b37 wrote the same grid plan. Its figures and its sign-off are in `doc/liberty.rst`.

`icspark verilog` writes the Verilog models `verilog/CELL.v` from the functions in `icspark/cells.py`. Each timing group becomes a `specify` path, conditioned by its `sdf_cond` where it has one, whose rise and fall delays are the `cell_rise` and `cell_fall` entries of `samples/icspark_R_tt_nominal.lib` at 40 ps and 5.76 fF. The entry is found by its index values, and a table without that point stops the command. That sample is a copy of the full run's library at tt_nominal.

## Sign-off

The project needs the `signoff` command installed on the machine. `signoff run signoff/icspark.toml` is the sign-off, and it runs the `qcrit` and `wire` benches (`python -m icspark bench qcrit`, `python -m icspark bench wire --sample ci`) at the nine corners of the locked `signoff/icspark.limits.toml`. `signoff run signoff/icspark_full.toml` signs off the full run; its wire bench runs `--sample full`. The `qcrit` bench runs the CI sample in both. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The `wire` bench runs the wire nets of the sample that its configuration names, ladder, pi and, where the pi misses, the coarse ladders. It prints `pi_qcrit_ratio` and `pi_width_ratio`, the worst pi error over its bound among the nets whose pi models are written, `pi_nets_left_out`, and, at a corner where a coarse ladder is written, `rc_qcrit_ratio` and `rc_width_ratio`, the worst error over the bound among the written coarse ladders. The coarse-ladder rows of `signoff/icspark.toml` are judged at tt_nominal, the only corner where the CI sample holds a net whose pi misses. A net whose pi model misses stands in `signoff/pending` as `wire:NET` with its error, and the configuration's `NAME:spec:pi_left_out` row names every such net. The pi and coarse-ladder ratios are accuracy rows and never stand there.

`icspark check-pending --config signoff/NAME.toml` reads the sample that the configuration's wire bench names and the `build/nets/pi_models.csv` of that sample, which a whole run of the sample writes. It fails when the table is missing or came from another sample or a selected run, when an accuracy row stands in `signoff/pending`, when a left-out pi model has no `wire:` row or is not named in the `pi_left_out` row, when a `wire:` row or the `pi_left_out` row names a net whose pi model is written, and when the table writes a coarse ladder at a corner that the configuration's `rc_qcrit` or `rc_width` row does not judge. `.ci/run` runs it on the CI configuration.

`.ci/run` installs what CI uses, runs `make test`, then `icspark run --sample ci`, `icspark montecarlo --sample ci` and `icspark liberty --sample ci`, then `signoff run` whole, and prints the pending list and the wall and CPU minutes of each part.

## Packages

numpy, liberty-parser (header of the kit's Liberty), matplotlib (histograms), tqdm and pytest, all from PyPI.
