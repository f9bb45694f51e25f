# Lucap

Lucap is a Python characteriser that writes Liberty for the combinational cells of sky130_fd_sc_hd from the kit's SPICE netlists, built around input pin capacitance. It drives libngspice through ctypes, finds each cell's function from DC operating points, and fits the capacitance of every input pin, edge and side-input state to the pin's 50% time under a resistive drive, over the span of drive strengths that the proof holds it to. A stiff-ramp run of each edge gives the edge charge, split into a static and a Miller part with the pin's channel nets held and broken down per transistor. Release 1 characterises the six cells of the specification (a2111oi_2, mux2_4, fa_1, xnor3_1, nor4b_1 and ebufn_8) and the helper cells inv_1, buf_1 and nand2_1 at tt_025C_1v80, writes their capacitance attributes, functions and three-state conditions, and proves them by a resistor drive and an AC admittance in ngspice. Release 2 characterises every cell at the three corners of the specification, tt_025C_1v80, ss_125C_1v60 and ff_n40C_1v95, and at any other corner named by the kit's pattern PROCESS_TEMP_VOLT (`doc/method.rst`, section 2.5), and adds the timing arcs: one `timing` group per sensitising pin, output and side state with its `when` and `sdf_cond`, one group without `when` per pin and output holding the slowest state, and the three-state enable and disable groups of ebufn_8. Their `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` tables come from DC-started edge benches on the kit's own grid of each cell, refined where the grid's own curvature predicts, or a probe at the middle of an interval finds, that bilinear interpolation misses ngspice by more than 2% and 0.8 ps, up to 20 points per axis. The cells that a cell list names under `unseen` have their finished tables judged against ngspice at one quarter and three quarters of every interval of both axes, within 5% or 2 ps. Inputs carry `max_transition` and outputs `max_capacitance`. The helper cells inv_2 and buf_2 join the list, so that one inverter or buffer left out by the proof does not leave a library without either, and each input pin is fitted at both ends of its output's load grid interval around 10 fF. The project's own checks in `checks/` compare the written pin capacitance with the kit Liberty of the same corner (median error at most 25% on the plain netlists, a gate that leaves a corner out of the library when missed), print error histograms per entry type, map a 4-bit adder and a 4:1 multiplexer onto every corner's library with Yosys, and time them with OpenSTA from a Tcl script. In the current library run, 35a0d46, mux2_4, fa_1, inv_1, nand2_1 and buf_2 pass the proof at all three corners and form the merged libraries of ss_125C_1v60 and ff_n40C_1v95. tt_025C_1v80 gets no merged library, because the median error of its pin capacitance against the kit is 25.64%, over the gate's 25%. a2111oi_2, xnor3_1, nor4b_1, ebufn_8, buf_1 and inv_2 miss the proof, or leave it unsettled, at one corner or more, so they are left out at every corner; they and the tt_025C_1v80 library stand on `signoff/pending` with their figures. The method is described in `doc/method.rst` and the proof in `doc/proof.rst`, the library run's tables and proof verdicts are in `doc/results.rst`, and its comparison with the kit, histograms, mapped cells and longest paths are in `doc/comparison.rst`.

## Running

Set `PDK_ROOT` to the folder that holds the sky130A kit, then run one of the two commands below on a fresh machine.

```
make        # characterise, prove, merge and sign off the library
make test   # tests, the CI sample, its proof, its sign-off and the pending list
```

`make` runs the main job. It sets up a Python virtual environment in `.venv` (numpy, sympy, liberty-parser, matplotlib and pytest from PyPI), characterises the cell list `cells/library.toml` at its corners, writes one Liberty file per cell and corner under `build/cells/CORNER/`, proves the written capacitance of each of them, merges the cells that passed into `build/lib/CORNER/lucap_CORNER.lib`, maps the adder and the multiplexer of `tests/cases/` onto each library and times them (`python -m checks map`), runs `signoff run signoff/library.toml`, and then compares the libraries with the kit and writes `build/results/comparison.rst` with one histogram PNG per corner and entry type (`python -m checks compare`). `JOBS=N` sets the number of ngspice worker processes of Lucap and of the proof, 1 to 256 (default: one per core that the process may run on). Ctrl-C stops a run with exit 130 after storing every finished bench, and a rerun resumes from the cache. Both `characterise` and the proof print one progress line per finished cell on stderr.

The proof is a separate package (`python -m proof`) that checks the written capacitance independently of Lucap. It reads each per-cell Liberty file with its report, drives the pin through a resistor in ngspice, and compares the response with that of a linear capacitor of the written value. It writes one verdict per cell and corner to `build/proof/CORNER/CELL.json` as soon as that cell's decks are done, either `pass` or `miss` with every missed point. A rerun keeps a verdict whose Liberty file, report, kit netlist, models, ngspice and proof code are unchanged and skips its cell, and `--again` proves every cell. Ctrl-C ends every ngspice of the proof at once with exit 130 and keeps the verdicts already written. The exit codes of the proof decide how make goes on.

| proof exit | meaning | make |
|---|---|---|
| 0 | every cell passed | goes on to the merge |
| 1 | at least one point missed | goes on to the merge, which leaves the missed cell out |
| 2 | the proof could not run (a missing or garbled file, an ngspice failure) | stops |
| 130 | interrupted by Ctrl-C | stops |

The merge reads the verdict of every written cell at every corner of the cell list. A cell that missed at any corner is left out of every corner's library, and the merge prints each miss with its pin, edge, side-input state and error. A cell is admitted only when its Liberty file is byte for byte the one that `characterise` wrote (its SHA-256 in the report), its verdict was written for the Liberty file and report as they stand (their SHA-256 in the verdict), and the verdict proved every input and three-state pin of the Liberty file. A Liberty file edited after characterisation, and a verdict that is missing, does not parse, names another cell or corner, carries a word other than `pass` or `miss`, judged other bytes of either file or left a pin unproved, fail the merge with exit 2.

`make test` runs the pytest suite, then characterises the CI sample `cells/ci.toml` afresh (every bench simulated, the cache renewed), proves, merges and maps it, has it judged by `signoff run signoff/lucap.toml`, compares it with the kit (`checks compare`), and finally runs `lucap pending`, which prints `signoff/pending` and fails when an accuracy check stands on it. CI runs `.ci/run`, which calls `make test`.

## Tools

The project needs the tools below.

| tool | used for | installed by |
|---|---|---|
| Python 3.11 with venv | Lucap itself and its tests | `.ci/run` (python3, python3-venv) |
| ngspice 45 with libngspice | every simulation; the shared library is found by the loader or named by `LUCAP_NGSPICE` | `.ci/run` (ngspice, libngspice0) |
| liberty-parser | the proof's Liberty reader | `make` (from PyPI into `.venv`) |
| sky130A kit under `$PDK_ROOT` | netlists, device models, Liberty headers and grids, LEF areas, Verilog models | the user; CI fails when `PDK_ROOT` is unset |
| Icarus Verilog 12.0 | tests compare discovered functions with the kit's Verilog models | `.ci/run` (iverilog) |
| OpenSTA 3.1.0 and Yosys 0.69 | signoff reads the written Liberty with both; `checks map` maps with Yosys's `abc -liberty` and times with OpenSTA | `.ci/run` (opensta, yosys) |
| matplotlib | the histogram figures of `checks compare` | `make` (from PyPI into `.venv`) |
| C compiler | the version check's tests build a stand-in libngspice | `.ci/run` (gcc) |
| GNU make | the targets below | `.ci/run` (make) |
| git, rsync | git names the run in every written file | `.ci/run` (git, rsync) |
| `signoff` | the project's sign-off command | installed on the machine |

`signoff` is a tool the project needs and cannot install itself, so CI fails without it. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`, which is not a pass. `.ci/run` installs the missing Debian packages of the table with apt-get. It then runs `.ci/versions`, which fails with one line for each tool or libngspice that is missing, prints no version it can read, or is older than the release named in the table, the oldest that the project was run with.

## Outputs

The files below are written under `build/` and never committed.

| path | contents |
|---|---|
| `build/cells/CORNER/CELL.lib` | one whole library per cell and corner |
| `build/cells/CORNER/CELL.failed` | the reason a cell failed at that corner |
| `build/proof/CORNER/CELL.json` | the proof verdict of a cell and corner, with every missed point |
| `build/lib/CORNER/lucap_CORNER.lib` | the merged library of a corner |
| `build/lib/CORNER/left-out.txt` | written by the merge in place of the library of a corner whose pin capacitance misses the kit gate, with the reason |
| `build/map/CORNER/` | the Yosys script, mapped netlist and statistics of each design, the OpenSTA script and log, and `summary.json` with the cell counts and longest path |
| `build/results/comparison.rst`, `histogram.CORNER.TYPE.png` | the comparison with the kit, the histograms as text tables and as figures, and the mapping summary |
| `build/reports/CORNER/CELL.txt`, `.json` | written pin capacitance per edge and side state, the fit under a resistive drive (R values, C_eff, span, predicted error), the stiff-ramp delay capacitance, static and Miller parts, the held run's start capacitance, per-transistor charges, the outputs each edge switches, and per timing arc its grids, the points refinement added, the probes run and the worst passing probe, the greatest error of each table type at the unseen points where they are run, with every arc left out and its worst miss |
| `build/reports/CORNER/run.txt` | bench counts, cache hits, model parses and parse share, worker time per cell, and failed cells of the run |
| `build/run/wN/` | run folder of worker N, holding the deck of each failed bench |
| `build/cache.sqlite` | bench results keyed by a hash of the bench text |
| `build/lock` | the lock that a running `characterise` holds on its `--out` folder |
| `build/pool-bench.txt`, `build/pool-jN/` | report and run folders of the pool study at N jobs |

## Other targets

The other make targets are listed below.

| target | action |
|---|---|
| `lib` | characterise, prove and merge `CELLS`, as `make` does before its sign-off; a cell that fails its benches is left to the merge, which leaves it out |
| `characterise` | characterise `CELLS` only, with no proof and no merge |
| `prove` | prove the per-cell files of every cell and corner of `CELLS` that were written, into `build/proof/` |
| `merge` | merge the per-cell files of every corner of `CELLS`, leaving out a corner whose pin capacitance misses the kit gate |
| `map` | map the adder and the multiplexer onto every corner's merged library and time them with OpenSTA |
| `compare` | compare the merged libraries with the kit and write the histograms, reading signoff's reference tables from `SIGNOFF` |
| `signoff` | `signoff run $(CONFIG)` on what is built |
| `unit` | the pytest suite only |
| `ci-lib` | characterise the CI sample afresh, prove it and merge it |
| `pending` | print `signoff/pending`; fail on an accuracy row |
| `bench` | the engine study, then the pool study of `cells/bench.toml` at 8 and 2 jobs (see Studies) |
| `clean` | remove `build/` |

## Studies

The studies check the method and the engine rather than build the library. Each is run as `python -m lucap study NAME`, and `python -m lucap study --help` lists them. They are given below.

| study | action | report |
|---|---|---|
| `convergence` | tightens each simulator option and the time step tenfold on nor4b_1 A and ebufn_8 A, and runs nor4b_1's logic at a lower gmin | `build/study/tables.rst`, `study.json` |
| `engine` | times the engine against one `ngspice -b` process per bench on loaded benches of nor4b_1, and compares their figures | `build/bench.txt`, `bench.json` |
| `pool` | characterises a cell list afresh at several worker counts (default 8 and 2) and reports the model parses | `build/pool-bench.txt` |
| `steps` | runs the table benches at the four grid corners of every table of a cell list at caps of 2.5 to 160 ps, and chooses the step-cap rule that the characteriser reads | `lucap/step_caps/CORNER.toml`, `build/steps/steps.rst` |

## Pending list

`signoff/pending` holds one row per unmet figure or unbuilt part, each a key followed by its reason. Rows under `lucap-spec:` are parts of the specification that are not built yet. A cell that failed or missed the proof at any corner is left out of every corner's merged library. It must then stand on the list as `NAME:liberty:CELL/CORNER/present` at every corner of the cell list, where NAME is the name of the signoff configuration, or the merge fails with exit 1. An arc whose refinement still misses at 20 points, or whose table misses an unseen point, is left out of its cell's file, and the merge then leaves the whole cell out, because STA would see no path through it, and needs the cell's row with the arc and its measured error. The merge also judges the median error of the input pin capacitance of each corner's library against the kit Liberty of that corner, at most 25% on the plain netlists. A corner that misses it is left out whole, with `build/lib/CORNER/left-out.txt` in place of its library, and must stand on the list as `NAME:liberty:CORNER/present`, while its cells need no row of their own at that corner. The mapping and the comparison then name the corner as left out. signoff's arcs and reference checks are accuracy checks: a delay, slew or median that misses may not stand on the list, and its arc or cell is left out instead.

## Documents

- `doc/method.rst`: the method as built, with a summary of the library run
- `doc/results.rst`: the per-cell tables and proof verdicts of the library run, written by `python -m lucap results`
- `doc/comparison.rst`: the pin capacitance of that run against the kit, the error histograms of every entry type, the mapped cells and the longest paths, written by `python -m checks compare`
- `doc/samples/`: per-cell Liberty files and the reports of every cell of that run
- `doc/signoff-library.txt`: the summary of `signoff run signoff/library.toml` after that run
- `doc/convergence.rst`: the simulator options and the convergence study that chose them
- `doc/proof.rst`: the independent proof of the written capacitance
- `doc/bench.txt`: engine timing, recorded as `python -m lucap bench` before that command became `python -m lucap study engine`
- `doc/bench-pool.txt`: the pool study of the nine cells of `cells/bench.toml` at 8 and 2 jobs, recorded as `python -m lucap pool-bench` before that command became `python -m lucap study pool`
- `doc/reference.rst`: the study that chose the reference transition (its code was removed after the run)
- `doc/design_review.rst`: the review cases, their fixes and what covers them
