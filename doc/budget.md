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

## Characterisation of DFFHQNx1 at TT

| work | runs | as run |
|---|---|---|
| NLDM delay and transition, 49 points | 49 | |
| constraints, 4 tables of 49 points | 2 346 (6 to 17 a point, 12 on average) | 759 s on 6 workers, with a load average of 9 to 10 from other runs |
| full sensitivity of CLK to QN, 49 points of 193 runs | 9 457 | 1 866 s on 4 workers, with a load average of about 10 |
| input capacitance | 2 | |

Every run is stored under build/tt/points, so `make characterize` after these runs took 11 s.

## CI

CI runs the tests, builds the library from the committed records and runs signoff whole. The tests simulate afresh at the CI points of every built cell: the full sensitivity at 40 ps and 5.76 fF (193 runs), the four constraint searches at 40 by 40 ps, and both input capacitances, in a point store that is emptied first.

| run | cores | time |
|---|---|---|
| `bash .ci/run` on a fresh clone with an empty HOME, under `taskset -c 0,1` | 2 | 134 s, of which pytest 90 s |
