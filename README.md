# SLATE

SLATE is a regression bench for the sequential cells of the IHP SG13G2 standard-cell library. It characterises the flip-flops, the latches and the clock gate with ngspice 45 and writes Liberty files that OpenSTA and Yosys read. Every number in a written library comes from our own ngspice runs. We also track the minimum pulse width, latch and clock-gate numbers across device models, ngspice options and corners, and tie them to a ring oscillator measured on silicon.

## Running it

Two commands cover normal work, and each one does all of its own set-up:

    make lib     # characterise every cell and write the library
    make test    # set up and run the tests

Set-up creates `.venv` with `python3 -m venv` when it is missing, installs the project into it with the `test` extra, and then runs `python -m slate.tools`, which stops with one message for each missing tool or kit file. The install is repeated only when `pyproject.toml` is newer than the stamp in `.venv`. `PDK_ROOT` defaults to `/opt/pdk` when it is not set.

`make lib` runs `configs/lib.toml`, the full refined library at every corner. `characterize` runs one ngspice session per cell and corner and writes its result to `build/results/NAME/CORNER/CELL.json`. `summary` and the unseen check then judge the results, and a table that the unseen check finds over its bound is left out and listed in `signoff/pending`. `write` turns the results into `build/lib/CORNER/*.lib`, `install` copies a corner's files to `lib/` only when every session of that corner succeeded, `sample-lib` writes the CI sample's subset to `lib/sample/`, and `corners` writes the corner table.

Every configuration names its step setting in `[setting]` (method, reltol, trtol and the maximum step). `python -m slate study` runs the convergence study of `doc/method.rst`: a fixed list of points of every arc kind, under a reference setting (gear with a 1 ps maximum step) and under candidate settings, each with a sweep of verdicts in 0.5 ps steps around every point. It writes `reports/study.md` and `reports/study.json`, and keeps each session's outcome in its run folder, so that a study that gains a setting runs only the new sessions. A configuration whose setting the study did not pass is refused when it is loaded; both configurations take trap with the default tolerances and a 5 ps maximum step.

`characterize` prints a line for every point that a session finishes, with the session's round, its points done of those the round asked for, and the whole run's points done, points planned and transients so far:

    sg13g2_dfrbp_1 tt refine2: 14/40 | run 2231/3905 points, 18720 transients | con D_hold_rise ...

The run's planned points start as the grid rounds of every session and grow as each refinement round is planned, so the count approaches its end in steps.

The library holds the six cells of the specification at five corners, with every minimum pulse width table and every pin capacitance, and at tt the setup and hold of D:

| cell | kind | pulse-width tables | setup and hold of D at tt |
|---|---|---|---|
| sg13g2_dfrbp_1 | flip-flop with reset | CLK high and low, RESET_B low | setup_rising, hold_rising to CLK |
| sg13g2_dfrbp_2 | flip-flop with reset | CLK high and low, RESET_B low | setup_rising, hold_rising to CLK |
| sg13g2_sdfbbp_1 | scan flip-flop with set and reset | CLK high and low, SET_B low, RESET_B low | not yet (`signoff/pending`) |
| sg13g2_dlhq_1 | latch | GATE high | setup_falling, hold_falling to GATE |
| sg13g2_dllrq_1 | latch with reset, enable low | GATE_N low, RESET_B low | setup_rising, hold_rising to GATE_N |
| sg13g2_slgcp_1 | integrated clock gate | CLK high and low | none yet |

Each setup and hold table is 2-D, over the transitions of D and of the related pin, and holds a rise_constraint (D rising) and a fall_constraint (D falling). A flip-flop setup or hold and a latch setup are searched by interpolating a margin, aimed from the seed by the margin slope of the neighbouring point, and a latch hold by bisection. A flip-flop setup or hold loads its Q with a clock pulse from 0.05 to 0.35 ns and starts its judged edges at 0.75 ns. A setup or hold transient stops three relaxed delays after the later of its two 50% crossings under a push-out rule and five under a band rule, and a pulse-width transient five relaxed delays after its pulse. A verdict whose output still moves late in that window is judged again under 20. In run lib/tt 2026-12-21T16:50:01Z a seeded search took 3.5 to 4.6 transients on average per cell, against 4.5 to 5.3 in run lib/tt 2026-12-21T03:05:59Z (`reports/characterize_lib_tt.md`, `doc/constraints.rst`).

| corner | models (cornerMOSlv.lib) | VDD (V) | temperature (C) | library | shipped library compared |
|---|---|---|---|---|---|
| tt | mos_tt | 1.20 | 25 | `lib/slate_sg13g2_tt.lib` | sg13g2_stdcell_typ_1p20V_25C |
| ss | mos_ss | 1.08 | 125 | `lib/slate_sg13g2_ss.lib` | sg13g2_stdcell_slow_1p08V_125C |
| ff | mos_ff | 1.32 | -40 | `lib/slate_sg13g2_ff.lib` | sg13g2_stdcell_fast_1p32V_m40C |
| sf | mos_sf | 1.20 | 25 | `lib/slate_sg13g2_sf.lib` | none |
| fs | mos_fs | 1.20 | 25 | `lib/slate_sg13g2_fs.lib` | none |

Each corner's fragments are in `lib/CORNER/`. Units, thresholds and slew derate come from the shipped library of the corner, or from the typical one at sf and fs, and the operating conditions are the corner's own.

Everything else the specification asks for stands in `signoff/pending`. How a width is found is in `doc/method.rst`, how a setup or hold is found in `doc/constraints.rst`, and the review of the plan in `doc/design_review.rst`.

`python -m slate summary --config configs/lib.toml` writes `reports/characterize_lib_CORNER.md`, with the cost of every session, each table beside the shipped one, the slew from which a table is edge-limited, and the largest relaxed delay over the seeded window's delay guess. `python -m slate unseen --config configs/lib.toml` searches every unseen point of the full library and writes its worst error per table to `reports/unseen_lib_CORNER.md`; the check that CI runs on the sample only brackets each point at its bound, which took 47% fewer transients on the same tables at tt (596 in the CI run at 2d0aea6 against 1134 in the unseen check of run lib/tt 2026-12-19T23:41:45Z). `python -m slate corners --config configs/lib.toml` writes `reports/corners.md` and `reports/corners.csv`, every table at 0.005 and 0.0186 ns at each corner with its ratio to tt. `python -m slate jobs --config configs/lib.toml` prints one command line per session, for a batch system that runs them on several machines; each session writes only its own results file, and `write` merges them. `--cells` and `--corners` narrow `characterize`, `unseen`, `searches` and `constraint-searches` to some sessions, and `write --corners`, `install --corners` and `sample-lib --corners` to some corners (`sample-lib --corners tt` replaces only the tt files of `lib/sample/`, so a run of one corner leaves the others' sample files as they were). These run one session per core that the process may use (so `taskset -c 0,1` gives two), or `--jobs N`.

The other targets are mostly for CI:

| target | runs |
|---|---|
| `make sample` | characterise and write `configs/sample.toml` into `build/lib/sample/`: every cell at tt, and sg13g2_dfrbp_1 and sg13g2_slgcp_1 at ss and ff, on the committed grids, each point seeded with its committed width, and four setup and hold tables at tt (sg13g2_dfrbp_1 D_setup_rise and D_hold_rise, sg13g2_dlhq_1 D_setup_fall and D_hold_fall) at 4 x 4 of their index values |
| `make unseen` | the unseen-slew accuracy check on the sample and on the whole committed setup and hold tables that it names, written to `build/reports/unseen_sample_CORNER.md` with plots of every table and its unseen points |
| `make budget` | the sample's and the unseen check's transients, priced at the slowest machine seen, against their budget lines |
| `make searches` | the wide and the seeded search on the same committed tables, written to `reports/search_lib_CORNER.md` (not run in CI) |
| `make constraint-searches` | the old and the new setup and hold search over the same grid at tt, both chained as `make lib` chains them, written to `reports/constraint_searches_lib_tt.md` (not run in CI) |
| `make signoff` | `signoff run signoff/sample.toml`, then `signoff run signoff/slate.toml` |
| `make clean` | removes `build/` |

## Tools

| tool | needed for |
|---|---|
| ngspice 45 (`ngspice -v` must say ngspice-45) | every characterisation session |
| OpenSTA (`sta`) | reading the written Liberty |
| Yosys | reading the written Liberty |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | models, `.spiceinit`, cell netlists, LEF and the typical Liberty header |
| Python 3.11 or newer | the bench itself |
| `signoff` | sign-off |

The Python dependencies are numpy, scipy, matplotlib and liberty-parser, all installed from PyPI by set-up. The package named liberty-parser is used as it is, without changes.

The sign-off command `signoff` is needed by the project but is not part of it. Only a last line of `SIGNOFF PASS` counts as signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, one row per open item.

## Layout

| path | contains |
|---|---|
| `slate/` | the Python package, run as `python -m slate SUBCOMMAND` |
| `decks/` | ngspice testbench templates |
| `configs/` | run configurations (`lib.toml`, `sample.toml`) |
| `sta/` | OpenSTA Tcl used by the tests |
| `tests/` | pytest tests with their cases, faults and fixtures |
| `tools/` | the command that copied the reference document's table into `tests/fixtures/` |
| `doc/` | the method and the design review |
| `lib/` | the installed library, one folder per corner, and the sample library in `lib/sample/` |
| `reports/` | accuracy reports of the committed library (a configuration that re-measures it, such as the CI sample, writes its reports to `build/reports/`) |
| `signoff/` | the sign-off configuration and the pending list |
| `build/` | session results and written libraries, never committed |
| `.ci/run` | the CI script |

## CI budget

CI runs `.ci/run`, which checks the tools, runs `make test`, characterises the sample, checks unseen slews on it, runs `signoff run signoff/sample.toml` on the sample library it has just built (with the planted faults) and then `signoff run signoff/slate.toml` on the committed libraries. It prints each step's wall time and a summary table, and it fails when any step fails or when the whole run takes more than 60 minutes. The budget below is for a machine with two cores.

| step | budget (min) | last CI run (s) |
|---|---:|---:|
| set-up (venv, install, tool check) | 1 | 81 (venv 7, tools 74) |
| tests, the reference setting's included | 9 | 483 |
| sample characterisation | 15 | 438 |
| unseen slews on the sample | 25 | 572 |
| regression sample and ring oscillator | 1 | not built |
| signoff runs: the sample with both faults, then the library at five corners | 9 | 442 (207 + 235) |
| total | 60 | 2018 |

The lines moved seven times: the sample and unseen lines were 15 and 8 minutes, and signoff's 25, until the sample gained sg13g2_dfrbp_1 and sg13g2_slgcp_1 at ss and ff (`doc/design_review.rst`, CR-1), the sample went from 20 to 21 minutes and signoff from 15 to 14 when it gained four setup and hold sub-tables (SH-11), and signoff gave one minute to set-up, which had no line, and two to the tests, which now run the reference setting (DR-23). Under the 5 ps step the sample re-measures four points of each pulse-width table, and its line went from 21 to 15 minutes, while the unseen check, which still holds every whole committed table to its bound, went from 16 to 25 and took three minutes from the regression line (TS-2). The tests took one more minute from it after they ran 325 s in the CI run at fa728fe, and two more, one from it and one from signoff, after they ran 470 s in the run below, once they gained the window tests of `tests/test_mpw_window.py` and `tests/test_settle_window.py`. Signoff gave the tests one more after they ran 483 s in the run below, once they gained `tests/test_preparation.py`. The last CI run in the table is `.ci/run` on a fresh clone of main at commit cfea960 on 2026-12-21 (18:06:29 to 18:40:07 UTC), held to two cores with `taskset -c 0,1` and an empty HOME, while `make constraint-searches` ran on the other six cores; its total includes 2 s for printing the pending list. With the short windows and the shorter flip-flop preparation the sample took 438 s and the unseen check 572 s, against 482 s and 726 s in the CI run at 50edccb, and 494 to 733 s and 841 to 1260 s in the four CI runs before that, whose spread was not explained. `configs/sample.toml` gives every line, and `tests/test_budget.py` holds them to the hour and to this table. It also holds the sample and its unseen check to their lines by counting transients, priced at the costs per transient that `configs/sample.toml` gives with their runs, times 1.27 for the slowest machine seen. Those costs were measured under the windows of 20 relaxed delays and are not measured again here. At that price the sample needs 872 s on two cores and the unseen check 1476 s, and the tests that run the reference setting need 59 s of their 75 s share of the tests' line, priced from their own 36 transients.
