# Amquell

Amquell characterises the combinational cells of the ASAP7 7.5-track library for single-event upsets and for timing. For every cell and corner it runs ngspice on the kit's own cell netlist (`asap7sc7p5t_28_<flavour>.sp`, the extracted one, never the `.cdl`), finds the critical charge of every sensitive node in every input state, and measures NLDM delay and slew over each cell's own kit index. A strike transient counts only while its struck net stays inside the range in which the kit's device cards hold, which `make ranges` sweeps per flavour, model file, temperature and supply into the committed `ranges/<flavour>.json`. Every number in its outputs comes from its own ngspice runs; no table value is copied from a shipped library.

For each cell and corner it writes:

| file | holds |
|---|---|
| `build/cells/<flavour>/<corner>/<cell>.lib` | a complete Liberty library of one cell: function, pg_pins, pin capacitance, NLDM delay and slew, `critical_charge_min` with `critical_charge_pulse` on each output pin, and `relative_ser_<spec>` on the cell |
| `build/cells/<flavour>/<corner>/<cell>.qcrit.csv` | critical charge per sensitive node, input state, strike, output and pulse spec, one column per grid point (`q_t<tau>_f<fanout>`, fC, or `no_flip`, `failed` or `out_of_range` where the point has no value) |
| `build/cells/<flavour>/<corner>/<cell>.ser.csv` | the relative SER in the Hazucha and Svensson form at every pulse spec, constant and fanout: NMOS-drain and PMOS-drain parts, their total, and the bound that takes each `no_flip`, `failed` or `out_of_range` node at the search floor |
| `build/cells/<flavour>/<corner>/<cell>.supply.csv` | at the `[datasheet]` corner only: critical charge of each output's least row at every supply from 0.50 to 0.80 V, fanout 4, every pulse constant; datasheet rows, never a Liberty corner |
| `build/cells/<flavour>/<corner>/<cell>.playback.csv` | the fresh critical charge of every searched row at each playback point off the grid, one column per point |
| `build/cells/<flavour>/<corner>/<cell>.json` | every result with the run that made it, the playback figures and misses among them |
| `build/datasheet/<cell>.pdf` | the datasheet page of the cell (`make datasheet`): critical charge against pulse constant, supply and fanout, the strike kinds with the relative SER, and the minimum, maximum and average per corner; `book.pdf` holds every page |

`make` merges them into `build/lib/<corner>/amquell_asap7sc7p5t_<flavour>_<corner>.lib`, `build/qcrit.csv` and `build/ser.csv`. Before a cell is merged, each of its rows is searched afresh at points off the grid and compared with the table (playback, `doc/method.rst`). A miss refines the cell's grid, at most `[playback] passes` times, and a cell that still misses is left out of the merged files with a message that names its worst miss. A cell whose least value on a pin is refused, because a grid point whose transients stopped (`failed`) has no lower bound at or above that value, is left out in the same way.

A profile may limit critical charge to some of its cells and corners (`charge` below). A cell outside that scope is characterised for timing only. Its Liberty cell has no `critical_charge_min`, `critical_charge_pulse` or `relative_ser_<spec>`, it has no `.qcrit.csv`, `.playback.csv` or `.ser.csv` file, and `build/qcrit.csv` and `build/ser.csv` hold only the cells and corners inside the scope. A missing row in the merged CSV thus means that the cell was not searched, never that it has no sensitive node.

## Set-up and use

On a fresh machine of this project's kind (ngspice 45 with its shared library `libngspice.so` in the `lib` folder beside its `bin`, OpenSTA, Yosys, `signoff`, the asap7 kit under `$PDK_ROOT` and the ORFS platform under `$FLOW_HOME`), two commands do all the set-up:

| command | does |
|---|---|
| `make` | creates `.venv`, then characterises the default configuration `amquell.toml` (24 cells at tt, ff and ss, with the pulse spec `dexp` alone) and merges the results |
| `make test` | unit tests, the fixed CI sample (`make sample`, below), the QA rules (`make qa-sample`), its datasheet pages (`make datasheet-sample`), mapping and the timed paths on the sample (`make paths-sample`), `signoff run signoff/sample.toml`, and the sample's kit-error histogram from that sign-off (`make histogram-sample`) |

The specification's pulse input is one spec, so `[default]` of `amquell.toml` has `make` characterise with the double exponential `dexp` alone. The three-term `physerd` stays defined, and a profile that names both in `pulses` (the CI sample, `all_specs`) searches each. Each spec gives its own rows in the CSV, and `critical_charge_pulse` names the spec of a pin's least value.

The supply sweep of the datasheet is set in `[datasheet]`: `corner` (a corner of `[corners]`, tt), `supplies_v` (positive and rising, 0.50 to 0.80 V) and `fanout` (4). A configuration without that table has no supply sweep.

The relative SER takes the charge-collection slope Qs of NMOS and PMOS drains and the relative neutron flux from `[ser]` of `amquell.toml` (`qs_fc = { nmos_drain = ..., pmos_drain = ... }` in fC, `relative_flux`). The values there are examples with `example = true`, and every SER output of a run on them says so. `relative_ser_<spec>` in the Liberty cell is the total at fanout 1 and the shortest constant of that spec (`doc/method.rst`, "Relative SER").

| command | does |
|---|---|
| `make qa` | builds the configuration, then runs the QA rules that are built into `build/qa/`: pulse charge on every spec, flip present and fanout slope on each cell's named node (`[named]` in `amquell.toml`), playback on every searched row, and least value, file size and temperature on the written cell files; it prints the sign of critical charge against supply and fanout as findings that neither pass nor miss |
| `make mapping` | builds the configuration, then maps the design of `[paths]` (by default the 8-bit ripple-carry adder `tests/cases/designs/adder8.v`) with Yosys and ABC onto each merged library, and again with each of its cells left out in turn, into `build/mapping/` |
| `make paths` | after `make mapping`, times the mapped design with OpenSTA at each corner, simulates in ngspice from the kit netlists its longest path that makes one edge at every stage and the longest such three-stage path, where there is one, lists the longer paths of STA that are false, and fails where the long path's delay from OpenSTA is more than 10 % off ngspice's or where there is no long path; the report is `build/paths/summary.txt` (`doc/method.rst`, "Timed paths") |
| `make datasheet` | builds the configuration, then draws the datasheet pages and the book into `build/datasheet/` (`doc/method.rst`, "Datasheet") |
| `make histogram` | draws the kit error of one flavour (`FLAVOUR`) from the reference tables that the signoff run `SIGNOFF_NAME` left, `build/signoff/<name>/models/reference.<corner>.csv`, into `$(BUILD)/histogram/`, with a table of median, 90th percentile and worst per corner; each corner's median and furthest cell must agree with signoff's own within what the six printed figures of the reference tables can move (`doc/method.rst`) |
| `amquell --profile P corners` | prints the least critical charge and relative SER of every output at ss, tt and ff, and names each output whose charge is not in that order |
| `make node-check` | reruns one node with each pulse spec of the CI sample (`NODE_PROFILE`, by default `sample`) at its shortest constant and fanouts 1 and 2, then the same rules on it; by default the named node of the planted faults, INVx1 R at tt, net Y at A=0, `nmos_drain` |
| `make sample` | the CI sample: timing of INVx1, BUFx8, NAND2xp33, NOR2xp33, AOI22xp5, XOR2xp5 and MAJIxp5 in R at tt, ff and ss on the committed index `index/seven_r.json`, and critical charge of INVx1 and NAND2xp33 at tt with both pulse specs, playback and the QA named-node rules; it writes `build/sample/` |
| `make edges` | records the pre-driver edges of every corner with ngspice into `edges/<corner>.csv`, which are committed |
| `make ranges` | sweeps every card of each flavour at every corner and every datasheet supply with ngspice, writes the limits of the cards' range into `ranges/<flavour>.json` (committed, `[ranges] records`) and their table into `doc/generated/ranges.rst` (`doc/method.rst`, "The card's range") |
| `make range-ramp` | runs the DC sweep of one flavour (`FLAVOUR`) and corner (`RAMP_CORNER`, tt) against a slow transient ramp of each terminal, writes the figure and table into `doc/generated/`, and fails where a ramp's peak lies more than the 1 mV step from the sweep's limit |
| `make edge-study` | builds the timing of six kinds of the CI sample (all but NOR2xp33) with each input edge (profiles `edge_ramp` and `edge_recorded`), runs `signoff` on both (`signoff/edge_ramp.toml`, `signoff/edge_recorded.toml`) and writes the kit error of both side by side to `build/edge_study.rst` |
| `make ceiling-study` | runs the ceiling transient of every row of every kind in R, L and SL at tt, ff and ss, at fanout 1 and the shortest constant of each spec, and writes `build/ceiling/ceiling.txt` |
| `amquell --profile P summary` | prints the critical-charge summary of a profile from its sweeps alone, as in `doc/generated/typical_r.rst` |
| `amquell charges CELL CORNER --net N --state S --strike K --charges 1,2,4` | runs fixed charges on one node, at every fanout and constant unless `--fanouts` and `--taus` narrow them, and marks each charge that flips the output |
| `amquell point CELL CORNER N --fanout F --tau T` | plays back row N of a built cell's `states.json` at one point off its grid, and prints the table value, the fresh value and the figure |
| `amquell linear CELL CORNER --net N --state S --strike K --fanouts F --taus T` | searches one grid point, then scans up from the 0.01 fC floor in steps of the 1.01 resolution, and prints both results and their transient counts |
| `amquell index TARGET ARC_FILES...` | writes the refined index of every arc of a build (`build/<profile>/cells/*/*/*/arc_*.json`) into one JSON file, with the runs of the arc files, and prints per corner the arcs that gained points |

## Profiles

`--profile P` (or `make PROFILE=P`) narrows the configuration to `[profile.P]` of `amquell.toml`. A profile takes the keys below, and any other key is an error.

| key | meaning |
|---|---|
| `cells` | full cell names, each of them in `[cells]` |
| `corners` | corner names, each of them in `[corners]` |
| `pulses` | names of `[[pulse]]` specs, the only specs searched |
| `charge` | `{ cells = [...], corners = [...] }`: critical charge only for these cells at these corners, each a subset of the profile's own; a missing part means all of the profile's, and a missing key all cells at all corners |
| `timing_index` | an index file written by `amquell index`, relative to the configuration file: each arc is characterised exactly on its index there, with no check points and no refinement |
| `edge` | the input edge, `ramp` or `recorded`, in place of `edge` of `[timing]` |

| profile | cells and corners | build folder |
|---|---|---|
| `sample` | the CI sample: seven kinds in R at tt, ff and ss, critical charge of INVx1 and NAND2xp33 at tt with `dexp` and `physerd`, timing on `index/seven_r.json` | `build/sample` |
| `run_r`, `run_l`, `run_sl` | a flavour run: the six kinds other than FAx1 in one flavour at tt, ff and ss, timing with refinement, critical charge with `dexp`, playback, SER, the supply sweep and the datasheet pages; signed off by `signoff/run_r.toml` for R | chosen with `BUILD` |
| `all_specs` | every cell and corner with both pulse specs | chosen with `BUILD` |
| `typical_r` | the seven kinds in R at tt | chosen with `BUILD` |
| `ceiling` | the seven kinds in R, L and SL at tt, ff and ss, for `make ceiling-study` | `build/ceiling` |
| `seven_r` | the seven kinds of the sample in R at tt, ff and ss, with refinement, the run that `index/seven_r.json` comes from | chosen with `BUILD` |
| `six_r` | the six kinds of the input-edge study in R at tt, ff and ss, with refinement, the run that `index/six_r.json` comes from | chosen with `BUILD` |
| `six_r_dexp` | the critical charge of the six kinds in R at tt, ff and ss, with `dexp` only | chosen with `BUILD` |
| `edge_ramp`, `edge_recorded` | the timing of six kinds (the sample's less NOR2xp33) at tt, ff and ss with each input edge, no critical charge, for `make edge-study` | `build/edge_ramp`, `build/edge_recorded` |

The input edge is a straight ramp unless `edge` in `[timing]` says `recorded`. Either edge is written into each library as two `normalized_driver_waveform` groups that every input pin names, and the arc deck drives the edge exactly as that table gives it (`doc/method.rst`, "Input edge"). The recorded edges are read from `edges/<corner>.csv`, whose bytes then enter the run id. The ramp is the default because its median error against the kit's tables is the lower at every corner (`doc/results.rst`, "Input edge").

The index of the sample comes from a developer run of `seven_r`. `make PROFILE=seven_r BUILD=build/seven_r timing-index` makes every arc of the profile with refinement and then runs `amquell index index/seven_r.json` on the arc files, and the new index is committed with its run. The command refuses arc files that do not cover every planned arc of their cell, and arc files that were themselves made on an index file. `amquell arc` refuses an arc that the index file does not list, a garbled file and an index that leaves out a point of the kit's own index, with a message that names the arc. The bytes of the index file enter the run id, so a new index gives new run ids.

`make -j N` runs N workers, each in its own run folder under `build/runs/`, each ngspice run on one thread. A critical-charge sweep runs in ngspice's shared library inside its `amquell` process, and `amquell` refuses to start it in a folder that holds a `.spiceinit`, which the library would read. For a cluster, `SUBMIT` prefixes each sweep, arc and state recipe, for example `make SUBMIT="srun -n1 -c1"` (each recipe reads `$(SUBMIT) $(AMQUELL) job -- sweep CELL CORNER N`).

Every job of the plan runs through `amquell job`, which appends its start and end (epoch seconds, host, process id, exit code and the job's words) to `$(BUILD)/jobs.log` and prints one progress line as it ends, for example `amquell: 153 of 412 jobs done, 0 failed, projected finish 23:41 (41 min from now, -j 6 from MAKEFLAGS)`. The planned count reads the plan's make files, and says "at least" while some cells are not planned yet. The projection is the mean time of the finished jobs times the jobs left, divided by the jobs that run at once; it does not know that the later playback passes are cheap, so a run's projection falls as it goes. `amquell jobs $(BUILD)/jobs.log --cores N` prints the jobs, failed jobs, the sum of the job times, the wall time, and the parallel efficiency, the sum of the job times over the wall time times the cores, with the five longest jobs. It fails on a job that never finished, a job that ends before it starts, and a garbled line. Remove `jobs.log` before a fresh run in the same build folder. A deck in a run folder can be run again with `ngspice -b <deck>.sp` in that folder, which holds its `.spiceinit` and `cell.sp`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and not part of this repository. `signoff run signoff/sample.toml` judges the CI sample and `make signoff` judges the full run with `signoff/asap7.toml`. Only a last line of SIGNOFF PASS is signed off. What is not met or not built yet stands in `signoff/pending`, which CI prints. The CI sample is expected to end in SIGNOFF PASS, with every cell of the sample in its libraries (`doc/results.rst`, "The CI sample inside the range").

## Packages

Python 3.11 with numpy, scipy, pandas, matplotlib and liberty-parser, tested with pytest, all from PyPI. The method is in `doc/method.rst`, results with their runs in `doc/results.rst`, and the design review table in `doc/design_review.rst`.
