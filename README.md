# Icspark

Icspark finds the critical charge of a particle strike on an ASAP7 standard cell whose output drives a wire. The strike is the double-exponential current of the Quasar paper, injected at the struck diffusion of an extracted cell netlist, and the charge is found by the paper's layer-1 search (electrical validation, bisection to 1 % and confirmation at 0.98x and 1.02x) in ngspice with the kit's BSIM-CMG cards. A reduced pi model of the wire is to be checked against the full RC ladder, and SPEF, pi subcircuits and Liberty are to be written for OpenSTA and Yosys. What is not built yet stands in `signoff/pending`.

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind, from the project's root:

| command | what it does |
|---|---|
| `make run` | creates `.venv`, installs the package and runs `icspark run --sample ci`, the embedded default sample |
| `make test` | creates `.venv`, installs the package with pytest and runs the tests |

The kit is found through `PDK_ROOT` and `FLOW_HOME`, and ngspice must be on `PATH` with OSDI support. `icspark run` writes `build/qcrit/qcrit.csv`, `qcrit.json`, `least.csv` and `build/misses.txt`, and prints the list of misses at the end. `icspark deck HASH` writes out the deck of a record's `deck_hash`, and `--jobs N` sets the number of ngspice runs at once (default: one per core).

## Sign-off

The project needs the `signoff` command installed on the machine. `signoff run signoff/icspark.toml` is the sign-off, and it runs the `qcrit` bench (`python -m icspark bench qcrit`) at the nine corners of the locked `signoff/icspark.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

`.ci/run` installs what CI uses, runs `make test`, then `icspark run --sample ci`, then `signoff run` whole, and prints the pending list and the minutes of each part.

## Packages

numpy, liberty-parser (header of the kit's Liberty), tqdm and pytest, all from PyPI.
