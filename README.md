# evalsigma

evalsigma computes LVF sigma for ASAP7 sequential cells from the intra-cell model of the SSTA article (Improve SSTA library characterisation, the section on intra-cell variation). Each transistor carries its own perturbation of threshold voltage, mobility, gate length and fin thickness, with a declared sigma. The sensitivities are found by central finite differences in ngspice, and the sigma is taken analytically as sqrt(sum (C s)^2). The screened method keeps only the transistors that carry the arc, by the channel charge each conducts in the nominal run, and the parameters that dominate at each point, found by two coherent probes a parameter and output edge. Its sigma is the one written at every grid point, and the full method runs at the compared points to judge it. Setup and hold sigma use the same screen on two runs, the one at the nominal constraint and the first trial past the cliff where the capture is lost, and keep a transistor that carries charge in either, with sensitivities by the implicit function theorem, dt/dP = -(dF/dP) / (dF/dt), on the criterion F of the arc, and steps that shrink (or fall back to a direct search) where a perturbed run would lose the capture. A seeded Monte Carlo run on the same points is the reference for both, and it searches every sample's constraint directly. The tool writes one Liberty file per corner with NLDM tables and ocv_sigma tables that OpenSTA and Yosys read.

Everything runs on the kit's own files: the RVT SPICE netlist (the extracted .sp), BSIM-CMG through bsimcmg.osdi, the corner's model card, and the header of the kit's SEQ RVT Liberty for units, thresholds and indexes. No table value is copied from a shipped library. The one change made to the kit's netlist is a floor on its extracted resistors. Every resistor below 10 milliohm is written as 10 milliohm, because one of the kit's 10 micro-ohm resistors (r17 of SDFHx1) leaves the KLU solution ill-conditioned, and the header of each written netlist gives the count (doc/budget.md).

## Commands

Both commands do all set-up on a fresh machine (a venv made from /usr/bin/python3.13, with python3.13-venv installed through apt-get where it is missing).

| command | what it does |
|---|---|
| `make characterize` | `evalsigma characterize --corner tt` on every described cell (or on the cells named by `CELLS`): nominal, constraint and capacitance tables, full sensitivity at the compared points, screened sensitivity at every grid point of the delay and constraint sigma tables, the records in liberty/tt/records and the Liberty in build/lib/tt and liberty/tt |
| `make test` | the tests, including fresh ngspice runs at the CI points compared with the committed records |

`make liberty` writes build/lib/tt/evalsigma_tt.lib from the committed records of the cells whose study has run (their verdicts in liberty/tt/records/left_out/), because a cell enters the library only once its study has judged every class; a characterised cell that has not been studied stays out and stands on signoff/pending. `make check` repeats the fresh runs at the CI points outside pytest. Further commands of the package serve the study and its gates:

| command | what it does |
|---|---|
| `evalsigma study --corner tt --cell DFFHQNx1_ASAP7_75t_R` | full, screened and Monte Carlo sigma (n = 200) at the compared points of every delay and constraint table, with class bounds at the release-wide Bonferroni level, per-point intervals, playback, widened samples, shrunk steps, direct searches and run counts, the kept transistors and runs of the constraint screen on the t0 run alone and on both runs, the second-order constraint model (on DFFHQNx1, where it is chosen, 200 scoring samples of their own seed at every compared constraint point and the candidates built on them cheapest first until one passes everywhere, with the winner played back on the base seed's samples; on every cell the model that config/grids.toml names, if any, at every compared constraint point, with its rows in liberty/tt/records/second_order/ and, on a cell with a sibling, its terms beside the sibling's), on a cell whose description names a mirror cell (`[study] mirror`, as DLLx1 names DHLx1) the nominal and sigma of each mirrored arc beside the mirror's with the pairs whose variance moved most wherever a figure differs by more than 10 %, the constraint sigma grid thinned to every other index, and the control-variate estimate sigma_cv at every compared point with its 95 % and release-wide intervals and the signed difference of each method from it (printed, not a gate), in reports/study_tt_CELL.md, three CSV files and a PNG of the errors |
| `evalsigma screen --corner tt --cell CELL --slew 40 --load 5.76` | full and screened sensitivity at one point; it fails on a screening miss, and signoff's planted fault runs it |
| `python -m evalsigma.timestep --steps 0.5 0.75 0.875 1 1.5 2 --workers 5 --report reports/timestep_tt_DFFHQNx1_ASAP7_75t_R.md` | nominal runs and full sensitivity of CLK to QN at the compared points for each largest internal step, against a 0.5 ps run, with Newton iterations and retries per step |
| `evalsigma timed-path` | the timed path gate: two DFFHQNx1 through a loaded net (40 ps and 10 fF, 160 ps and 40 fF), the arrival at the second D from OpenSTA on the committed library against one ngspice transient, within 10 % |

Every command takes `--workers N` (default: the number of cores, two for the timed path) and prints progress per point. Runs are stored under build/tt/points, so a stopped characterisation resumes where it stopped.

`evalsigma characterize --part constraint` makes only the constraint tables and their sigma of a committed record again, for example after a change to the constraint testbench, and keeps its delay tables and capacitance. `--part constraint_tables` makes only the constraint tables, and the record then loses its constraint sigma tables and the probe centre rows that were made on the old tables. `--part capacitance` makes only the pin capacitance again.

A cell description can hold `[characterize] constraint_sigma = "none"`, and `--sigma-tables none` does the same for one invocation. The record then has no constraint sigma table, and the full method runs at the centre of each constraint table only, for the probe signs of the study's screen. DHLx1 and DLLx1 are characterised so, because their written constraint sigma is to be that of the model's rung where each grid point stops, which is not built.

## Testbenches and criteria

Each delay arc in a cell description names its group, and the group picks the testbench: clock_to_output (decks/clock_to_output.sp) for CLK to QN of the flip-flops and CLK to Q of the latches, and data_to_output (decks/latch_transparent.sp) for D to Q of the latches. The latch's CLK to Q is the opening edge. Its testbench is the flip-flop's, with D changed while the latch is closed, so Q moves only when the clock opens it. The transparent testbench holds the latch open, waits as long as after a set-up edge, and then ramps D up and down at the index slew, measuring both Q edges from D. The open latch has one operating point, so a regular run starts in the stored state that D writes. Started against it by an `.ic` of the other state, the run still gives cell_rise 0.38 ps short at 320 ps and 46.08 fF after that wait, a listed miss of tests/test_latch.py.

Each constraint arc names its criterion, a module of evalsigma/criteria. Every constraint run loads the output with 0.72 fF, the smallest load of the delay index.

| criterion | arcs | correct behaviour | F |
|---|---|---|---|
| push_out | flip-flop setup and hold | QN captures the trial's value | clock-to-output delay over 1.10 times that of a reference capture with settled data, minus 1 |
| latch_setup | latch setup at the closing edge | Q follows a D edge that comes before the closing edge | D to Q delay, measured from D, over 1.10 times the transparent delay of a reference in the same run, minus 1 |
| latch_hold | latch hold at the closing edge | Q keeps its level while D changes after the closing edge | largest excursion of Q over 10 % of the swing, minus 1 |

The latch hold trial starts after the latch has held the other level. Its set-up pulse writes that level, and D takes the held level 20 ps after the trial's opening edge, so Q has settled well before the closing edge. The mid node of the clocked feedback stack floats while the latch is open and keeps the charge of the previous closed phase, and after the other level that charge works against the hold.

A trial that loses the correct behaviour gets F = 1, which the search uses for bracketing only. The latch hold run ends with its trial, so the charge window of its screen closes at the end of the trial window, and the run past the cliff is extended to the t0 run's closing time.

On DHLx1, setup with D falling is set by the cliff and not by the push-out. At 40 by 40 ps the D to Q delay grows to 1.088 times the transparent one at 15.72 ps, and at 15.70 ps the latch loses the data. dF/dt has no value across such a cliff, so the slope is left unsettled there and every coefficient is searched directly.

A data pin's capacitance is the larger, edge by edge, of two runs, one with the clock at its idle level after a set-up pulse (a flip-flop's master transparent) and one with the clock held at its active level from the operating point on (a latch open).

## Run time of a characterisation

`make characterize` runs every described cell, DFFHQNx1_ASAP7_75t_R, DFFHQNx2_ASAP7_75t_R, DHLx1_ASAP7_75t_R and DLLx1_ASAP7_75t_R, and from an empty point store it takes hours on eight cores. One cell is characterised by naming it, and `CELLS` also takes a comma-separated list:

    make characterize CELLS=DFFHQNx1_ASAP7_75t_R WORKERS=8

We have not timed `make characterize` on all described cells from an empty store. The wall times below are from doc/budget.md. Each is a separate invocation, and the last column gives what ran beside it.

| cell | work of the invocation | workers | wall time | invocation | beside it |
|---|---|---|---|---|---|
| DFFHQNx1 | NLDM delay, transition and constraint tables, CLK to QN sigma and pin capacitance, from an empty store | 8 | 1 322 s | `evalsigma characterize --corner tt --workers 8`, with no commit given (the figure came into doc/budget.md with d815217) | no other load |
| DFFHQNx1 | constraint tables and constraint sigma, every constraint run simulated anew and the delay runs read from the store | 8 | 5 380 s | `evalsigma characterize --corner tt --workers 8` at commit 4927145 | a Monte Carlo job at nice 19 on the same cores for most of the run |
| DFFHQNx2 | the whole cell, from a store that held no DFFHQNx2 run | 7 | 7 134 s | `evalsigma characterize --corner tt --cells DFFHQNx2_ASAP7_75t_R --workers 7` at commit 713058c with the DFFHQNx2 description added | a job running Monte Carlo samples on the eighth core |
| DFFHQNx2 | constraint sigma with the two-sided screen (the searches, the full method at the 24 compared points and the screen at all 196 constraint points), from an empty store | 8 | 6 520 s | `evalsigma characterize --corner tt --cells DFFHQNx2_ASAP7_75t_R --part constraint --workers 8` at commit b79f31f | no other load |
| DHLx1 | the whole cell without constraint sigma tables (`constraint_sigma = "none"`), from the runs of a first invocation that stopped at the constraint centre of setup with D falling | 8 | about 620 s (the first invocation about 20 minutes) | `evalsigma characterize --corner tt --cells DHLx1_ASAP7_75t_R --workers 8` on the tree committed as dd15349 | no other load |
| DLLx1 | the whole cell without constraint sigma tables, from an empty store | 2 | about 75 minutes | `evalsigma characterize --corner tt --cells DLLx1_ASAP7_75t_R --workers 2` on commit 6679304 with the DLLx1 description added | the DHLx1 study on the other six cores |

The first three figures add up to 13 836 s (3 h 51 min). That sum is not a measurement, because the runs were made at different commits with other work on the machine. Those three runs also predate the resistor floor (commit dc6e524); the fourth does not, and it gives the constraint sigma of DFFHQNx2 alone.

A stopped characterisation resumes from build/tt/points, and only the runs that are missing there are simulated. A run is stored under a key of its whole deck, with the netlist and the model card by their content, so a changed netlist or deck template starts every affected run over. The floor, for example, changed every written netlist.

The progress lines of `evalsigma characterize`, `study` and `check` end with the whole job: runs handled (simulated or read from the store) of the job's estimated total, the runs left and the time left. The estimate counts the known runs of each step from the cell descriptions, the grids and the pairs of the full method, and takes the mean runs of the steps whose count is known only after they have run from config/grids.toml `[progress]`. The time left is taken from the rate of runs simulated in this invocation, so the fast reads of a resumed job do not shorten it. The line says when no run has been simulated yet, and when the job has passed its estimate. The estimate of a latch study falls short: the DLLx1 study handled 108 745 runs against an estimate of 72 556, most of the gap in its constraint Monte Carlo and second-order searches (doc/budget.md, Study of DLLx1 at TT).

## Accuracy gates

The tests run three accuracy gates of the specification, and a miss fails CI. None of them may stand on signoff/pending.

| gate | bound | where |
|---|---|---|
| committed tables against fresh runs at the CI points | 0.5 % | `evalsigma check`, run by tests/test_committed.py |
| written sigma tables between grid points (28 ps, 8.0 fF) against a direct screened run | 5 % or 0.1 ps | the same |
| written constraint tables between grid points (28 by 28 ps and 240 by 240 ps) against a direct signed search | 5 % or 2 ps | the same |
| written constraint sigma tables between grid points (28 by 28 ps) against a direct screened run | 5 % or 0.1 ps | the same |
| setup (D rising) and hold (D falling) sigma at 40 by 40 ps: screened against full, and both against a Monte Carlo of 50 directly searched samples | 3 %, and the class bound and own interval | the same |
| whole timed path in OpenSTA against ngspice | 10 % | tests/test_timed_path.py |

Which of the fresh-run checks a cell takes is listed per cell in config/grids.toml [ci.checks]: DFFHQNx1 takes all of them, DFFHQNx2 a sample (nominal and screened sigma at 40 ps and 5.76 fF with no full method or Monte Carlo, the constraint tables at 40 by 40 ps and between points, the constraint sigma tables between points and the pin capacitance), and DHLx1 and DLLx1 the same sample on both their delay arcs without the constraint sigma tables, which they do not write. A cell with a record and no entry there fails the check.

CI prints the tables of the last two runs from build/tt/check.txt and build/timed_path.txt.

## Sign-off

The project is judged by the machine's `signoff` command, which is a tool the project needs and does not own:

    signoff run signoff/evalsigma.toml

It simulates the written library again (logic, arcs, constraints and capacitance), reads it with OpenSTA and Yosys, compares the median against the kit's tables, and checks that the committed library equals the one just built. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands on signoff/pending, which lists what is not built or not met yet, with its reason. .ci/run runs the tests, prints that list, builds the library and runs signoff whole.

## Layout

| path | contents |
|---|---|
| evalsigma/ | the package |
| decks/ | SPICE deck templates |
| cells/ | one TOML per cell with pins, function, arcs and the storage nodes that the testbenches set with .ic |
| config/ | declared sigmas (variation.toml), and grids, CI points, seeds and the mean runs of the progress estimate (grids.toml) |
| liberty/tt/ | generated Liberty, per-cell fragments and the records it is written from |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| synth/ | Yosys mapping script |
| sta/ | OpenSTA scripts of the POCV path and the timed path gate |
| reports/ | committed study reports |
| tests/ | pytest, with tests/cases (our own inputs), tests/fixtures (tool output kept as printed) and tests/faults (planted bugs) |
| doc/ | design review table (design_review.rst), budget, the x2 drive against x1 (drive.md), and the history of the constraint testbench (testbench_history.md) |
