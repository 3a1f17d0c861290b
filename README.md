# staramp

Staramp sizes a single-ended ring amplifier for SKY130 switched-capacitor ADC stages from a specification file, and later a StrongARM comparator. It writes the block netlist, the switched-capacitor stage around it and the testbench decks as SPICE text, runs ngspice in batch, reads the measured figures back, and draws the layout through Magic's Tcl interface. The first block, `ringamp`, is the residue amplifier of a gain-of-2 stage at 50 MHz with a 0.5 pF load.

## 1 Commands

The two commands below are run from the repository root.

| Command | What it does |
|---|---|
| `make` | writes the block netlist and the bench decks into `build/`, draws the layout into `build/layout/ringamp.gds`, writes its LEF abstract into `build/views/ringamp.lef`, and fits the Verilog-A settling model to the extracted block's step runs |
| `make test` | runs the tcltest suites, compares the default specification with the locked limits, fits the devices, sizes both specifications by the five-step method, builds everything from source, runs `signoff run signoff/ringamp.toml`, which judges the five benches on the extracted block at every locked corner and the step bench also under mismatch, holds the committed settling model to signoff's step runs, writes the datasheet of that run into `build/datasheet/`, and prints `signoff/pending` |

The tool's own commands are listed below.

| Command | What it does |
|---|---|
| `bin/staramp spec SPEC` | reads and checks a specification file and prints it as JSON |
| `bin/staramp devices [SPEC]` | fits the device parameters of the hand analysis from ngspice sweeps at the design corners into `build/devices/devices.tcl` |
| `bin/staramp size SPEC` | sizes the block by the five-step method at the specification's design corners, starting from `design/ringamp.hand.sizes.tcl`, prints a progress line as runs finish, the method's trace and a table of the final figures against the limits with each miss marked, and writes `build/size/ringamp.sizes.tcl` (or the path given with `--output`); it exits non-zero only when it cannot size at all |
| `bin/staramp size --hand SPEC` | sizes the input inverter for the noise budget and prints the predicted figures of the hand first cut against the specification's limits, writing `build/size/NAME.hand.sizes.tcl` |
| `bin/staramp mc --corners CORNERS [--samples N]` | runs `signoff sim signoff/ringamp.toml step` on the extracted block with N fixed-seed mismatch samples (500 unless given) at each corner in turn, and prints the yield that signoff wrote with its 95 % Wilson interval and each sample that missed with its settling time and final error; it fails when signoff's output lacks a corner, a figure or a sample's log |
| `bin/staramp netlist [SIZES]` | writes the block netlist and the sign-off bench decks `step`, `static`, `noise`, `supply` and `startup` into `build/bench/` |
| `bin/staramp views [SPEC]` | runs the step deck on signoff's extraction of the block (`build/extracted/ringamp.spice`) at the specification's design corners, fits the settling model at tt and at the design corner that settles slowest within the window, and writes `build/views/ringamp_settle.va` with the typical fit as its defaults and `build/views/ringamp_settle.spice` with a card for each of the two corners; it fails when a fitted figure lies more than 20 % from the extracted run |
| `bin/staramp views --check [--signoff FOLDER]` | runs the committed model with each of its cards inside the step deck's switched-capacitor stage and compares each edge's settling time and final error, and the supply current, with signoff's extracted step run of that corner in `build/signoff/ringamp`; a figure more than 20 % away fails |
| `bin/staramp datasheet [--signoff FOLDER] [--output FOLDER]` | writes `ringamp_datasheet.rst` with its pictures into `build/datasheet/` from signoff's report, specification table and values of the last sign-off run, the run record that `make signoff` writes beside them (`build/signoff/ringamp.run.txt`, with the commit, the command and the report's hash) and the figures that `bin/staramp views --check` wrote for that report (`build/views/ringamp_settle.check.txt`); it reruns signoff's step deck at tt and at the settle row's worst corner for the plots, and stops on any input that it cannot read or that disagrees with another |

`make check-spec` fails unless `specs/ringamp_g2.tcl` agrees with the locked limits in `signoff/ringamp.limits.toml`, corner by corner and row by row, and unless its design corners hold every corner of the yield row; they may hold more. `make size` sizes the default specification and the second one, `specs/ringamp_g4_1p.tcl` (1 pF, gain 4), by the method; a miss of the second is printed and gates nothing, and only the default one becomes the block. signoff holds the committed `design/ringamp.sizes.tcl` and `design/ringamp_g4_1p.sizes.tcl` to the fresh files in `build/size/`. `make mc` runs `bin/staramp mc` with 500 samples at the four yield corners of the locked limits, tt, ss_1v62_m40, sf_1v62_m40 and ff_1v98_125, or at the corners given as `CORNERS`; CI does not run it. `make views` loads the built layout into Magic again and writes its LEF abstract with `lef write`, each port a pin with its direction and use; signoff's lef check judges the committed `views/ringamp.lef`, and a `[[rebuilt]]` entry holds it to the fresh one. It also fits the settling model with `bin/staramp views` and compiles the committed `views/ringamp_settle.va` with OpenVAF into `build/views/ringamp_settle.osdi`; `[[rebuilt]]` entries hold the committed model and cards to the fresh ones, and `make check-views` runs `bin/staramp views --check` after sign-off. A system simulation loads the model in ngspice with `pre_osdi build/views/ringamp_settle.osdi`, includes `views/ringamp_settle.spice`, and places the block as `nringamp vdd vss in out ringamp_settle_tt` or with the card of the other corner; the ringamp datasheet, section 10, says what the model holds for. `make datasheet` writes the datasheet of the last sign-off run into `build/datasheet/`, and `make doc-datasheet` copies it and its pictures into `doc/`. `make check-guard` reads the GDS with KLayout's Python module and fails unless a closed tap ring encloses the gates of the input inverter. `make design` copies the freshly written sizes of both specifications over the committed ones, writes the block netlist of the default one, and copies it, the device fits, the LEF abstract and the settling model with its cards over `design/ringamp.spice`, `design/devices.tcl` and the files of `views/`. `.ci/run` installs what CI needs and then runs `make test`.

## 2 Tools

The flow needs the tools below on `PATH`, with `PDK_ROOT` pointing at a folder that holds `sky130A`.

| Tool | Use |
|---|---|
| tclsh 8.6 with tcllib | the tool itself and its tcltest suites |
| Python 3.11 or later in `$PYTHON_EXE` | the comparison of the specification with the locked limits, through `tomllib` |
| ngspice 45 | every simulation, one thread a run |
| Magic 8.3 | layout generation, DRC and extraction |
| netgen | LVS |
| KLayout's Python module in `$PYTHON_EXE` | layout checks of the project and the datasheet's picture of the layout |
| OpenVAF | the Verilog-A settling model |
| gnuplot, from Debian's `gnuplot-nox` | the step response plots of the datasheet |
| `signoff` | the project's sign-off command |

The sign-off command `signoff` judges the block on its extracted layout at every locked corner and under mismatch. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows and parts that are not met or not built yet.

## 3 Layout of the repository

The folders below hold the sources. Build products go to `build/`, which is not committed.

| Path | Content |
|---|---|
| `bin/staramp` | command line |
| `lib/staramp/` | Tcl package: specification reader, device fits, hand analysis, sizing method, ngspice runner, netlister, benches, settling model and its fit, datasheet |
| `specs/` | specifications and their comparison with the locked limits |
| `design/` | the hand sizes that the method starts from, the generated sizes, device fits and block netlist |
| `views/` | the hand-over views of the block: its LEF abstract, the Verilog-A settling model and the model's cards, written by `make views` |
| `layout/` | Magic Tcl layout generator |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review table, study, CI time, and the study's scripts, among them `noise_summary.tcl` (ngspice's per-device noise of a noise deck) and `bias_probe.tcl` (the one-threshold bias probe), none of which CI runs |
| `tests/` | tcltest suites, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` with planted patches |
