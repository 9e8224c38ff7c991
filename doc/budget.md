# Budget

## Price of a run

A run is priced per simulated nanosecond, because the decks range from about 0.6 ns (5 ps, 0.72 fF) to 2.4 ns (320 ps, 46.08 fF). Both ways of running ngspice were timed side by side in one run on the DFFHQNx1 clock-to-output testbench, while only short unit tests ran beside them, by

    .venv/bin/python -m evalsigma.price --runs 10
    .venv/bin/python -m evalsigma.price --runs 5 --slew 320 --load 46.08

| deck | simulated | in process (libngspice) | one `ngspice -b` process a run |
|---|---|---|---|
| 40 ps, 5.76 fF | 0.601 ns | 0.558 s a run, 0.93 s per ns | 0.661 s a run, 1.10 s per ns |
| 320 ps, 46.08 fF | 2.430 ns | 1.644 s a run, 0.68 s per ns | 1.577 s a run, 0.65 s per ns |

The in-process session saves the start-up and parse of each process, about 0.1 s a run, which matters on the short decks only. The `tran` step is 1 ps, which is also the largest internal step, so the price per nanosecond is higher than the 0.55 s that the plan assumed.

These prices were taken before the start-state fix. Since then the set-up edge of the clock-to-output testbench is followed by twice the output settle time, so every run simulates 66.25 ps plus 28 ps per fF of load more than before: 0.829 ns at 40 ps and 5.76 fF and 3.787 ns at 320 ps and 46.08 fF, as the stop times of the rendered decks give.

The largest internal step is now 0.75 ps, the largest that keeps the five compared points within 0.03 ps and 1 % of a 0.5 ps run (reports/timestep_tt_DFFHQNx1_ASAP7_75t_R.md). In that study a worker ran 0.83 times as many runs per second at 0.75 ps as at 1 ps, so a run now costs about 1.2 times the prices above.

## Resistor floor

The netlist writer raises every extracted resistor below 10 milliohm to 10 milliohm (RESISTOR_FLOOR in evalsigma/cells.py). In DFFHQNx1 it raises three resistors of 10 micro-ohm: r63 and r64 in PM_DFFHQNx1_ASAP7_75t_R%4, the net driven by the CLK inverter, and r5 in PM_DFFHQNx1_ASAP7_75t_R%12 on N_M2_d. We ran the nominal clock-to-output testbench with the kit's values and with the floor on one worker, at commit ededec8, by

    .venv/bin/python -m evalsigma.price --floor

| slew (ps) | load (fF) | resistors | Newton iterations | per accepted point | rejected points | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 40 | 5.76 | as extracted | 3742 | 2.83 | 0 | 85.99445 | 85.65175 | 62.21208 | 55.21230 |
| 40 | 5.76 | floored | 3571 | 2.71 | 0 | 85.99445 | 85.65175 | 62.21208 | 55.21230 |
| 320 | 46.08 | as extracted | 12687 | 2.41 | 0 | 288.85093 | 265.66552 | 413.03803 | 326.36078 |
| 320 | 46.08 | floored | 12506 | 2.38 | 0 | 288.85088 | 265.66566 | 413.03802 | 326.36081 |

Newton iterations are ngspice's total for the run, operating point included, and neither run needed a retry. Both runs of a point accept the same number of time points (1 320 and 5 262), because the largest internal step sets them. The floor saves 4.6 % of the iterations at 40 ps by 5.76 fF and 1.4 % at 320 ps by 46.08 fF. At 40 ps by 5.76 fF both delays moved by 0.00001 ps and the transitions by less. At 320 ps by 46.08 fF cell_rise moved by -0.00005 ps, cell_fall by +0.00014 ps, rise_transition by -0.00002 ps and fall_transition by +0.00004 ps.

SDFHx1 is not in the comparison. The testbench takes the cell's pins, clock, data pin and storage nodes from its description in cells/, and SDFHx1 has none yet.

## Characterisation of DFFHQNx1 at TT

`evalsigma characterize --corner tt --workers 8` with the charge screen and the 0.75 ps largest step, from an empty point store (every earlier run had another key), took 1 322 s of wall time on 8 workers with no other load.

| work | runs |
|---|---|
| NLDM delay and transition, 49 points | 49 |
| full sensitivity of CLK to QN at the five compared points, 193 runs each | 965 |
| screened sensitivity of CLK to QN at 49 points (charge run, 16 probes and the kept pairs) | 6 761 (113 to 145 a point, 138 on average) |
| constraints, 4 tables of 49 points | 196 signed searches |
| input capacitance | 2 |

The study that followed (`evalsigma study --corner tt --cell DFFHQNx1_ASAP7_75t_R`) read the full and screened runs from the store and added the 1 000 Monte Carlo samples. Its first invocation stopped at a sample at 320 ps and 46.08 fF whose operating point failed with the storage nodes clamped by .ic through every retry. After the .nodeset retry was added it finished, and its report counts 1 run through that retry and 7 through the 1 Tohm shunt among the runs it used.

The earlier characterisation, with the swing screen and full sensitivity at all 49 points, needed 9 457 full runs and 3 185 screening runs for the same arc.

## Constraint sigma of DFFHQNx1 at TT

`evalsigma characterize --corner tt --workers 8` at commit 4927145 (the constraint testbench with the wider set-up and restore pulses) read the delay runs from the store and simulated every constraint run anew. It took 5 380 s of wall time on 8 workers, with a Monte Carlo job at nice 19 on the same cores for most of it.

| work | runs |
|---|---|
| NLDM constraints, 4 tables of 49 points, signed searches | 196 searches, 220 s |
| full implicit-function sensitivity at the 20 compared constraint points | 6 910 (211 to 1 337 a point) |
| screened constraint sigma at 196 points | 36 243 |

The screened runs per table were 14 641 for hold with D rising (159 to 578 a point), 6 131 for hold with D falling (80 to 172), 8 499 for setup with D rising (96 to 346) and 6 972 for setup with D falling (100 to 229). Hold with D rising is dear because its criterion is steep next to the capture cliff at large clock slews. At 11 of its 49 points the two one-sided slopes of dF/dt never agreed within 10 %, so every kept pair there was searched directly (426 direct searches in that table). The architecture priced the screened constraint sigma at about 150 runs a point, 29 400 in all, and the measured 36 243 is 23 % over that.

An earlier characterisation of the same work, on the testbench with a 40 ps restore pulse, was stopped after its Monte Carlo lost the restore capture in 36 of 200 samples of setup with D falling at 40 by 40 ps, so none of its runs is used.

The study that followed (`evalsigma study --corner tt --cell DFFHQNx1_ASAP7_75t_R --workers 8`, at commit e7a45e7) read the constraint Monte Carlo samples from the store, where a separate job with the same seeds had run them: 20 points of 200 samples, 1 013 to 2 155 runs a point, 28 053 in all, 7.0 runs a sample. The invocation itself took 716 s on 8 workers and simulated 3 334 runs, mostly the last Monte Carlo points and the screened runs of the thinning measurement.

## Characterisation of DFFHQNx2 at TT

`evalsigma characterize --corner tt --cells DFFHQNx2_ASAP7_75t_R --workers 7`, at commit 713058c with the x2 description added, started from a point store that held no DFFHQNx2 run. It took 7 134 s of wall time on 7 workers, while a job on the eighth core ran Monte Carlo samples of the study ahead of it.

| work | runs |
|---|---|
| screened sensitivity of CLK to QN at 49 points | 7 135 (113 to 161 a point) |
| full implicit-function sensitivity at the 20 compared constraint points | 9 083 |
| screened constraint sigma at 196 points | 41 862 (104 to 666 a point) |

The screened constraint runs are 16 % over those of DFFHQNx1 (36 243) and 42 % over the architecture's 29 400 for one cell. The x2 cell has two more transistors, and hold is again the dearer arc, 23 422 runs over its two tables against 20 772 for x1.

The study that followed (`evalsigma study --corner tt --cell DFFHQNx2_ASAP7_75t_R --workers 7`, at commit 5125d85) took 3 091 s of wall time and simulated 25 587 runs. A job on the eighth core had run ahead of it the 1 000 delay samples and the constraint samples of setup at 320 by 320 ps (both tables) and of hold with D falling at 320 by 320 ps and 320 by 5 ps, which the study read from the store. Another such job, which ran every run in its own process, was stopped by the kernel at 6.3 GB, because ngspice kept every circuit that it had been given (about 1.4 MB each). The session now removes the old circuit before it loads a deck (tests/test_spice_session.py), and memory then stayed at 185 MB over 80 constraint runs of new decks where it had grown by 112 MB.

## Constraints on the trial-first testbench

The trial-first constraint testbench (doc/testbench_history.md) and the resistor floor changed every constraint deck, so no stored constraint run was reused. The constraint parts of both records were made again with `evalsigma characterize --part`, which keeps the delay tables, the CLK to QN sigma and the capacitance of the committed record.

| invocation | commit | work | workers | wall time |
|---|---|---|---|---|
| `--cells DFFHQNx2_ASAP7_75t_R --part constraint_tables` | 6afc49c | 196 signed searches; the record keeps no constraint sigma table | 3 | 600 s, after a first invocation on 2 workers had stored 47 of the searches |
| `--cells DFFHQNx1_ASAP7_75t_R --part constraint --sigma-tables setup_rising:rise_constraint,hold_rising:fall_constraint` | ace1a79 | 196 signed searches, the full method at the 10 compared points of the two tables and at the centre of the other two, and the screened sigma of the two tables at their 98 points: 22 144 runs handled, against an estimate of 26 752 | 6 | 2 027 s, after a first invocation on 3 workers had stored the searches and part of the full method; a study of the restore-first testbench ran on 2 more workers beside it |

The two sigma tables are those that CI compares at 40 by 40 ps. The other two constraint sigma tables of DFFHQNx1 and all four of DFFHQNx2 are not in the records until the next characterisation of the constraint sigma.

## Study of DFFHQNx1 CLK to QN at TT

`evalsigma study --corner tt --cell DFFHQNx1_ASAP7_75t_R --workers 6` was run again at commit 3150e09 in a fresh clone with an empty point store, pinned to six cores while CI ran on the other two. It simulated 2 055 runs (nominal, full and screened sensitivity and 200 Monte Carlo samples at each of the five compared points) in 616 s, and its CSV and picture equal the committed ones.

## Studies made again at a8ee126

To compare the split of study.py, `evalsigma study --corner tt --cell DFFHQNx1_ASAP7_75t_R` was run at a8ee126 in a clone with an empty point store, on the restore-first testbench and without the resistor floor. It was stopped and resumed three times to share the cores with other work, on 6, 2, 6 and 8 workers, and its last invocation took 2 261 s on 8 workers and simulated 13 632 runs. Its CSV files and picture equal the committed ones byte for byte. Its Markdown differs from the committed one in the header and in the screening-miss section only. The committed report was made where a characterisation had left build/tt/screening/DFFHQNx1_ASAP7_75t_R.json, and with that file the section lists the same four misses with the same figures under the arc names of the characterisation (CLK_D_hold_rising) and in another order. The split code at 04b9518, run on the same store, simulated no run in 157 s on 8 workers, and its report, CSV files, picture and left-out list equal those of the run at a8ee126 but for the header's commit, time and run count.

The same was done for DFFHQNx2 at a8ee126, from an empty store after its first 13 compared constraint tasks had run on 4 workers. Its last invocation took 5 285 s on 8 workers and simulated 40 562 runs. Its CSV files and picture equal the committed ones, and its Markdown differs in the header and the screening-miss section only, which lists the same six misses. The split code at 04b9518 read it back in 132 s and simulated no run, and its report, CSV files, picture and left-out list equal the a8ee126 run's but for the header.

## Second-order constraint model of DFFHQNx1 at TT

The study of the constraint model was made on the trial-first testbench with the compared point 320 by 40 ps added to every constraint table. `evalsigma study --corner tt --cell DFFHQNx1_ASAP7_75t_R --workers 8` ran at b8e8b97 with that one change to config/grids.toml, before the second-order code, and took 7 419 s of wall time and simulated 37 979 runs. Three side jobs shared the eight cores with it and wrote into the same point store: the candidates at the scored points (4 and then 2 workers), the Monte Carlo samples of five hold points (3 workers) and the chosen model at every compared point (4 and then 6 workers). The study at c9aa7f4 then read every run back from the store in 118 s on 6 workers and simulated none, and the committed report is that run's.

Runs at the 24 compared constraint points:

| work | runs |
|---|---|
| full implicit-function sensitivity | 8 878 |
| screened sigma | 4 920 |
| Monte Carlo, 200 samples a point | 33 676 (1 014 to 2 145 a point) |
| the chosen model, fitted8 | 14 184 (465 to 800 a point, 91 searches each) |

Runs a point of each candidate at the nine scored points, counted as the candidate would need them alone (the candidates share many searches, so the sum over candidates overstates the work):

| candidate | searches a point | runs a point | runs at the nine points |
|---|---|---|---|
| top8 | 45 | 229 to 298 | 2 250 |
| top12 | 91 | 463 to 555 | 4 437 |
| threshold_kept | 78 to 153 | 396 to 870 | 5 208 |
| diagonal_kept | 81 to 115 | 427 to 588 | 4 569 |
| fitted8 | 91 | 475 to 787 | 5 270 |
| held8 (the runs of fitted8) | 91 | 475 to 787 | 5 270 |

On average a direct search at 0.01 ps took 5.1 to 8.8 runs, by point. The architecture priced the second-order terms at 300 to 900 runs a point, 7 200 to 21 600 for 24 points, and the chosen model took 14 184.

## Constraint sigma of DFFHQNx1 with the two-sided screen

The screen now also runs the first trial past the cliff at every constraint point, so all four constraint sigma tables of DFFHQNx1 were made again by `evalsigma characterize --corner tt --cells DFFHQNx1_ASAP7_75t_R --part constraint` at a23701d. The first invocation ran on 4 workers for about 2 750 s while 12 workers of DFFHQNx2 jobs shared the eight cores. It was stopped and run again on 8 workers with the DFFHQNx2 jobs paused, and that invocation read back what the first had stored and finished in about 1 800 s. Together they handled about 53 000 runs (the progress count), against an estimate of 51 152. The searches, the full method and many runs of the one-sided screen were read from the point store.

| table | screened runs, 49 points | a point | cliff runs a point | kept transistors a point, t0 run alone and both runs |
|---|---|---|---|---|
| hold, D rising | 16 505 | 193 to 699 | 5 to 9 | 13.3 and 16.2 on average |
| hold, D falling | 6 785 | 96 to 187 | 8 to 13 | 11.2 and 11.7 |
| setup, D rising | 10 513 | 126 to 536 | 5 to 11 | 12.4 and 15.3 |
| setup, D falling | 8 158 | 122 to 254 | 7 to 11 | 10.7 and 12.8 |

The four tables took 41 961 screened runs, against 36 243 for the one-sided screen on the restore-first testbench. That is 29 runs a point more, of which 8.5 locate the cliff and run past it. The architecture allowed about 20 a point. On hold with D falling the cliff lies further from t0, so the doubling steps take more runs there than the five that the architecture expected.

The study of DFFHQNx1 at 7ebe324 (`evalsigma study --corner tt --cell DFFHQNx1_ASAP7_75t_R --workers 8`) then took 336 s and simulated 1 566 runs, mostly the screen of the t0 run alone that it runs beside the two-sided one and the direct screened runs between grid points. Every other run, among them the Monte Carlo samples and the second-order terms, was read from the point store.

## Constraint sigma of DFFHQNx2 with the two-sided screen

`evalsigma characterize --corner tt --cells DFFHQNx2_ASAP7_75t_R --part constraint --workers 8` ran at b79f31f from an empty point store, because the store was lost with the machine, with no other load on the eight cores. It took 6 520 s of wall time and handled 64 599 runs (the progress count), against an estimate of 54 092: the 196 signed searches took 251 s and 2 421 runs, the full method at the 24 compared points 1 621 s and 13 314 runs, and the screen at every grid point 4 646 s and 48 864 runs. Its searched constraint values equal those of the committed record to the last digit.

| table | screened runs, 49 points | a point | cliff runs a point | kept transistors a point, t0 run alone and both runs |
|---|---|---|---|---|
| hold, D rising | 18 009 | 198 to 792 | 5 to 9 | 13.8 and 17.2 on average |
| hold, D falling | 9 041 | 123 to 268 | 6 to 13 | 14.3 and 15.4 |
| setup, D rising | 13 576 | 157 to 630 | 5 to 11 | 13.9 and 16.3 |
| setup, D falling | 8 238 | 128 to 240 | 6 to 11 | 10.8 and 13.4 |

At the 24 compared points the screened sigma lies 0.19 % to 0.80 % under the full one (build/tt/screening/DFFHQNx2_ASAP7_75t_R.json of that run).

The study of DFFHQNx2 at c28d290 (`evalsigma study --corner tt --cell DFFHQNx2_ASAP7_75t_R --workers 8`) followed at once on the same store. It took 7 142 s of wall time on 8 workers and simulated 54 487 of the 81 317 runs it handled (the progress estimate was 68 636); the full method and the screened runs at the compared points were read from the characterisation's runs. CI ran on two of the eight cores for its first 41 minutes. At the 24 compared constraint points, by the report's constraint CSV:

| method | runs, 24 points | a point |
|---|---|---|
| full | 11 906 | 235 to 1 496 |
| screened, both runs | 6 911 | 137 to 732 |
| of which locating the cliff | 200 | 5 to 13 |
| screened, t0 run alone (run beside it for the report) | 6 058 | 108 to 610 |
| Monte Carlo, 200 samples | 34 973 | 1 072 to 2 192 |
| fitted8 | 14 400 | 467 to 820 |

## Characterisation of DHLx1 at TT

`evalsigma characterize --corner tt --cells DHLx1_ASAP7_75t_R --workers 8` ran twice on eight workers, from a point store that held no DHLx1 run, with nothing else on the cores. The first invocation (about 20 minutes) stopped at the full method at the centre of setup with D falling, where every run of dF/dt short of t0 lost the data (README, Testbenches and criteria). The second invocation, on the tree committed as dd15349 with the slope left unsettled at a cliff, read the runs of the first from the store and took about 620 s. It simulated the D to Q runs anew, because the transparent testbench had gained its settle time before the first D edge, and handled 15 606 runs against an estimate of 19 062. The description holds `constraint_sigma = "none"`, so no constraint sigma table was made.

| work | runs |
|---|---|
| NLDM delay and transition, 2 arcs of 49 points | 98 |
| full sensitivity of both arcs at the five compared points, 129 runs each | 1 290 |
| screened sensitivity of CLK to Q at 49 points | 4 809 (97 to 105 a point, 10 or 11 of 16 transistors kept) |
| screened sensitivity of D to Q at 49 points | 4 753 (97 a point, 10 transistors kept) |
| constraints, 4 tables of 49 points | 196 signed searches, about 2 530 runs |
| full implicit-function sensitivity at the centre of each constraint table, for the probe signs | about 2 030; setup with D falling searched every pair directly |
| input capacitance | 2 |

## Study of DHLx1 at TT

`evalsigma study --corner tt --cell DHLx1_ASAP7_75t_R` ran from an empty point store, because the machine had been shut down since the characterisation and the store was not kept. The first invocation, `taskset -c 2-7` with `--workers 6` at commit 7f37d30 (with the library gating of 6679304 uncommitted in the tree), ran from 18:57 to 21:15 UTC beside a .ci/run and then the DLLx1 characterisation on the other two cores. It had handled 79 133 runs, against an estimate of 71 256, and was 219 searches into the 552 second-order searches when it was stopped, to run again on all eight cores. The second invocation, `--workers 8` with the tree of 6679304 loaded (3994bba, which its report names, changed no file of evalsigma/), read those runs from the store and took 1 423 s, in which it simulated 11 493 runs; it handled 91 214 in all.

The runs per method and point are in the report, Runs per method and screen and Constraint runs and steps. Setup with D falling is the dear arc: at the five of its six compared points where the slope stays unsettled at the cliff, all 64 pairs of the full method were searched directly, 1 330 to 1 439 runs a point, and its Monte Carlo took 2 015 to 2 762 runs a point of 200 samples.

## Characterisation of DLLx1 at TT

`taskset -c 0,1 evalsigma characterize --corner tt --cells DLLx1_ASAP7_75t_R --workers 2`, on commit 6679304 with cells/DLLx1_ASAP7_75t_R.toml added and no change to evalsigma/, started from a point store that held no DLLx1 run and took about 75 minutes on two workers, while the DHLx1 study ran six workers on the other six cores. It handled 15 801 runs against an estimate of 19 062, and the point store then held 14 801 distinct runs. The description holds `constraint_sigma = "none"`, as DHLx1's does. The progress lines give the work in the order it ran; the phases overlap in the job count, so the split below is read from the first and last job of each phase and is rounded.

| work | runs |
|---|---|
| NLDM delay and transition of both arcs, full sensitivity at the five compared points of each, channel charge, probes and screened sensitivity at 49 points of each | about 11 030 |
| constraints, 4 tables of 49 points | 196 signed searches, about 2 630 runs |
| full implicit-function sensitivity at the centre of each constraint table, for the probe signs | about 2 090 |
| input capacitance | 2 |

Its CI sample (config/grids.toml [ci.checks]) ran alone in `taskset -c 0,1 evalsigma check --corner tt --cells DLLx1_ASAP7_75t_R --workers 2`, from an empty check store, in 114 s of wall time, with the DHLx1 study on the other six cores; every fresh value matched the record.

## Study of DLLx1 at TT

`evalsigma study --corner tt --cell DLLx1_ASAP7_75t_R --workers 8` ran from an empty point store, because the machine had been shut down during an earlier invocation and the store was not kept. It ran at commit 6e127a7, with a change to tests/test_latch_tools.py uncommitted and none to evalsigma/, from 01:55 to 04:34 UTC, 9 329 s of wall time. For its first 47 minutes its eight workers shared six cores (`taskset -c 2-7`), beside a .ci/run on the other two (the CI table below); for about 20 minutes after that a two-worker job on those two cores ran the control-variate points below, and from 03:15 the study had all eight cores. It simulated 85 529 runs and handled 108 745 in all, against an estimate of 72 556: the estimate counts the latch constraint searches too low, most of all the Monte Carlo searches and the second-order searches. No run needed a retry. Once the control-variate estimate was merged, the study ran again with the same command on all eight cores, at fa68f8e, read every run from the store and simulated none, in 213 s, and wrote the committed report with its control-variate section; every other figure of the report is the same as in the first invocation's. The split by phase is read from the first and last job of each phase in the progress lines and is rounded:

| work | runs |
|---|---|
| both delay arcs at the five compared points: nominal, full method (129 runs a point), channel charge, probes, screened and forward differences, and 200 Monte Carlo samples | about 5 400 |
| full implicit-function sensitivity at the 24 compared constraint points | about 16 200 |
| the constraint screen at those points, on the t0 run alone and on both sides of the cliff | about 22 100 |
| constraint Monte Carlo, 200 samples at each of the 24 points, every sample searched directly | about 42 900 (1 115 to 3 023 a point) |
| second-order searches, t0, diagonal and designed runs of every candidate built (552 searches) | about 17 350 |
| thinning: direct screened runs at 28 by 28 and 240 by 240 ps of the four constraint tables | about 3 240 |
| the full method of DHLx1 on both delay arcs at the five compared points, for the mirror section | 1 300 |

Beside the study, `taskset -c 0,1` ran `study.compared_point` of DFFHQNx1 CLK to QN with 200 samples at 5 ps 0.72 fF and at 320 ps 46.08 fF, with two workers, on the control-variate work of the branch then being built (about 10 minutes and several hundred runs each), to reproduce two figures of a second route: at 5 ps 0.72 fF on the base seed 20261222, full 1.8818 ps against sigma_cv 1.9125 ps (95 %, delta method: 1.8868 to 1.9379 ps) on cell_rise, and full 0.7054 against 0.7320 ps (0.7180 to 0.7457 ps) on rise_transition; at 320 ps 46.08 fF every full sigma lay inside the 95 % interval. The second route gave the same sigma_cv figures with bootstrap intervals of 1.8873 to 1.9378 ps and 0.7192 to 0.7464 ps.

## Latch hold and pin capacitance made again at TT

The latch hold trial changed to start after the other level (80aa689), so the constraint tables and probe centre rows of both latches were made again with `evalsigma characterize --corner tt --cells DHLx1_ASAP7_75t_R,DLLx1_ASAP7_75t_R --part constraint --workers 8`. It ran in a worktree of c0f76fe holding the two changed files of 80aa689, from an empty point store, from 20:30 to 20:40 UTC (610 s) with no other load, and handled 7 926 runs against an estimate of 7 904: 392 signed searches and the full method at the centre of each of the eight constraint tables. Every setup table and setup probe row came out the same to the last digit. The data pin capacitance of both latches was then made again with `--part capacitance` (a1cdaa2), 6 runs in 6 s.

Both studies then ran again from that worktree's store, at 80aa689, with `evalsigma study --corner tt --cell CELL --workers 4` for each latch at the same time, beside a .ci/run on two cores from 20:54 to 21:37 UTC and a few short probes on two workers.

| invocation | wall time | runs |
|---|---|---|
| DHLx1 study, 20:41 to 23:06 UTC | 8 673 s | 56 203 simulated, about 75 000 handled against an estimate of 56 856 |
| DLLx1 study, 20:41 to 23:25 UTC, stopped at its report because the DHLx1 second-order record it reads held no full-method rows (258a142 mends that) | about 9 840 s | about 93 300 handled against an estimate of 58 156 (the mirror cell's full method included) |
| DHLx1 study again at 258a142, every run read from the store | 145 s | none simulated |
| DLLx1 study again at bbb1f3a, every run read from the store | 151 s | none simulated |

Every delay and setup figure of both reports is the same as before to the printed digit, but one Monte Carlo sigma of DLLx1 D to Q cell_rise at 5 ps 46.08 fF, 8.07264 against 8.07267 ps in the CSV. No run needed a retry.

## CI

CI runs the tests, builds the library from the committed records and runs signoff whole. The tests simulate afresh at the CI points of every built cell, in a point store that is emptied first: the full and screened sensitivity and 50 Monte Carlo samples at 40 ps and 5.76 fF, a direct screened run at 28 ps and 8.0 fF against the written tables, the four constraint searches at 40 by 40 ps, eight direct constraint searches at 28 by 28 ps and 240 by 240 ps against the written tables, and both input capacitances. The timed path gate simulates two flip-flops through a loaded net twice in ngspice and runs OpenSTA four times. signoff's faults check runs the planted screening fault on a clean and a patched copy.

| run | cores | time |
|---|---|---|
| `bash .ci/run` at the first DFFHQNx1 commit, fresh clone, empty HOME, `taskset -c 0,1` | 2 | 134 s, of which pytest 90 s |
| `bash .ci/run` with the screened method, the Monte Carlo sample, the between-point check and the planted fault, fresh clone, empty HOME, `taskset -c 0,1` | 2 | 528 s, of which pytest 280 s and signoff's faults check 187 s; again at the last commit of that work, with only PATH, PDK_ROOT, FLOW_HOME, PDK and HOME set: 574 s, of which pytest 293 s and the faults check 215 s |
| `bash .ci/run` with the timed path gate, the constraint tables between points and the start-state fix, at commit d75c1f6 in a fresh clone, by `env -i PATH="$PATH" PDK_ROOT=$PDK_ROOT FLOW_HOME=$FLOW_HOME PDK=$PDK HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` | 2 | 494 s, of which pytest 269 s (475 passed, 3 expected failures) and signoff's faults check 187 s |
| `bash .ci/run` with the charge screen, the 0.75 ps largest step and the .nodeset retry, at commit c80a7b8 in a fresh clone, by the same command | 2 | 461 s, of which pytest 281 s (550 passed, 3 expected failures) and signoff's faults check 146 s |
| the same, at commit 1a66131 after the sensitivity rows were folded into one builder | 2 | 450 s, of which pytest 271 s (550 passed, 3 expected failures) and signoff's faults check 146 s |
| the same, at commit ed6a7ec with the constraint sigma sample (setup with D rising and hold with D falling at 40 by 40 ps, full, screened and 50 Monte Carlo samples) and the constraint sigma tables between points at 28 by 28 ps | 2 | 1 250 s, of which pytest 1 001 s (670 passed, 3 expected failures) and signoff's faults check 203 s |
| the same, at commit 0802fc4 with DFFHQNx2 in the library and its CI sample (nominal and screened sigma at 40 ps and 5.76 fF, constraints at 40 by 40 ps and between points, constraint sigma between points, capacitance) | 2 | 1 259 s, of which pytest 1 067 s (719 passed, 3 expected failures) and signoff's faults check 156 s |
| the same, at commit 1d4647a with the trial-first constraint testbench, its gap test, the resistor floor and the split of study.py, while a study ran on the other six cores | 2 | 1 104 s, of which pytest 898 s (836 passed, 3 expected failures) and signoff's faults check 172 s |
| the same, at commit bf99962 with the second-order model (fitted8 built and played back at 40 by 40 ps in both CI tables, 513 and 475 runs) and the compared point 320 by 40 ps, with the cores otherwise idle but for a 2-minute read-back study on the other six | 2 | 1 520 s, of which pytest 1 286 s (928 passed, 3 expected failures) and signoff's faults check 197 s |
| the same, at commit 7652d31 with the two-sided constraint screen (the CI constraint sigma sample and the between-point checks of all four DFFHQNx1 constraint sigma tables locate the cliff and run past it), while twelve workers of DFFHQNx2 runs used the other six cores | 2 | 1 687 s, of which pytest 1 466 s (975 passed, 3 expected failures) and signoff's faults check 186 s |
| the same, at commit b79f31f with the DFFHQNx1 study of the two-sided screen committed | 2 | 1 803 s, of which pytest 1 572 s (975 passed, 3 expected failures) and signoff's faults check 188 s |
| the same, at commit c28d290 with the four DFFHQNx2 constraint sigma tables in the record (CI checks all four between points), while the DFFHQNx2 study ran eight workers on all eight cores | 2 | 2 487 s, of which pytest 2 224 s (975 passed, 3 expected failures) and signoff's faults check 228 s |
| the same, at commit 7f37d30 with DHLx1 in the library and its CI sample (nominal and screened sigma of both delay arcs at 40 ps and 5.76 fF, constraints at 40 by 40 ps and between points, capacitance), while the DHLx1 study ran six workers on the other six cores | 2 | 2 588 s, of which pytest 2 331 s (1 052 passed, 4 expected failures) and signoff's faults check 208 s |
| the same, at commit 32b62c3 with the DHLx1 study committed and the DLLx1 record and its CI sample, with the other six cores idle but for about a minute of signoff trials on a scratch copy | 2 | 2 600 s, of which pytest 2 338 s (1 069 passed, 4 expected failures) and signoff's faults check 214 s |
| the same, at commit 6e127a7 on a new machine, with the DLLx1 study running eight workers on the other six cores (`taskset -c 2-7`) | 2 | 2 380 s, of which pytest 2 150 s (1 117 passed, 4 expected failures) and signoff's faults check 186 s |
| the same, at commit c2184e0 with DLLx1 in the library, the control-variate estimate and the report split, with the other six cores idle but for a four-minute read-back study | 2 | 2 222 s, of which pytest 2 024 s (1 162 passed, 4 expected failures) and signoff's faults check 154 s |
| the same, at commit 7406fab with the constraint model chosen on scoring samples and no model named yet (so the CI constraint sigma check builds no second-order model), while the DFFHQNx1 study ran eight workers on the other six cores (`taskset -c 2-7`) | 2 | 1 658 s, of which pytest 1 482 s (1 201 passed, 4 expected failures) and signoff's faults check 142 s |
| the same, at commit 4391c03, while the DFFHQNx1 study ran eight workers on the other six cores (`taskset -c 2-7`) in its candidate builds | 2 | 2 131 s, of which pytest 1 863 s (1 201 passed, 4 expected failures) and signoff's faults check 218 s |
| the same, at commit a46042b with the latch hold trial after the other level, the latch capacitance held open and the two latch characterisations, while both latch studies ran four workers each on all eight cores | 2 | 2 529 s, of which pytest 2 262 s (1 217 passed, 4 expected failures) and signoff's faults check 221 s |
| the same, at commit 3616671 with both latch studies committed, with the other six cores idle | 2 | 1 621 s, of which pytest 1 450 s (1 221 passed, 5 expected failures) and signoff's faults check 140 s |
