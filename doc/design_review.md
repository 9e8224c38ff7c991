# Design review table

Each finding of the design review of the first plan, with the test or run of this project that covers it. "Not built yet" means the part is missing and the finding stands on signoff/pending through that part's row.

| finding | in a line | covered by |
|---|---|---|
| R1 | push-out needs an output edge, so the criterion follows the correct output behaviour | flip-flop push-out criterion: tests/test_constraint.py (search against hand-made F, ngspice searches of DFFHQNx1 setup and hold). Latch, ICG and scan criteria: not built yet |
| R2 | ICGx1 output edges have their own reference edges, and a gated cycle only holds GCLK low | not built yet (ICGx1 is not characterised) |
| R3 | OpenSTA 3.1.0 reads the standard constraint sigma group without effect | tests/test_pocv.py: the POCV arrival moves by 3 times the written cell sigma within 1 %, a standard ocv_sigma_rise_constraint in a copy of the library leaves setup slack unchanged, and the misspelled group moves it. signoff/pending carries the 'tool:' row. Constraint sigma itself is not written yet |
| R4 | the switching screen keeps most of the flip-flop | measured, not assumed: 23 of 24 transistors switch on both edges at every point of the grid, and the screened method needs 209 to 257 runs a point against 193 for the full method (reports/study_tt_DFFHQNx1_ASAP7_75t_R.md). tests/test_screening.py covers the swing limit |
| R5 | two random-sign probes cannot rank parameters | K = 8 balanced probes per parameter and edge (tests/test_screening.py refuses unbalanced signs). The planted fault drop_dominant_transistor passes on a clean copy and fails with "screening miss" on the patched one, in signoff's faults check; the patched screened sigma of CLK to QN fall at 40 ps and 5.76 fF is 2.715 ps against 3.520 ps full (0.771 of it) |
| R6 | one absolute class bound is blind at small sigma, and a swapped edge or factor of two needs a hand calculation | every full and screened sigma is checked against its own point's interval as well as the class bound (tests/test_montecarlo.py holds the 0.5 ps and 5 ps case). Hand calculation: tests/test_liberty.py (made-up record, swapped and doubled sigma fail) and tests/test_committed.py (committed library against its committed centre sensitivity table) |
| R7 | a 3 by 3 sigma grid misses between points | sigma tables keep all seven kit indexes, and tests/test_committed.py compares the written tables at 28 ps and 8.0 fF with a direct screened run in CI (at most 1.22 % off, on cell_fall) |
| R8 | the CI budget was priced on the shortest deck | price per simulated nanosecond and the CI time on two cores in doc/budget.md; stop times follow slew and load (evalsigma/nominal.py settle) |
| R9 | negative constraints need a signed search | tests/test_constraint.py (signed bracket, widening, the DFFHQNx1 hold searches at 40 by 40 ps and 320 by 5 ps) |
| R10 | the Monte Carlo constraint bracket was too narrow | not built yet (the constraint Monte Carlo is not built; the delay Monte Carlo needs no search) |

## Cases of the second review

The second review of the plan raised five cases. Each is entered here with what this project did about it.

| case | in a line | state |
|---|---|---|
| 1 | one-sigma steps break the implicit-function constraint sensitivity where the criterion saturates or has no value | not built yet: constraint sensitivity is the next step. The rule for it is to shrink both steps until F stays defined and locally linear and to search the perturbed constraint directly where that fails; signoff/pending carries it |
| 2 | ICG hold with the enable falling has no criterion, and push-out accepts a clipped GCLK pulse | not built yet: ICGx1 is not characterised. Its enabled hold must check that GCLK rises within the push-out limit and stays high until the CLK falling edge; signoff/pending carries it |
| 3 | CI signed off the committed library, not what the current code builds | fixed: CI writes the library with the current writer from the committed records, signoff runs on that output, signoff's rebuilt check compares it with the committed library, and tests/test_committed.py simulates the CI points of every built cell afresh (delay, transition, sigma, each constraint table, each pin capacitance) |
| 4 | no check covered the input pin capacitances | fixed: tests/test_capacitance.py compares CLK and D with a second simulation (the capacitor that gives the same driver delay through a resistor), and shows that a doubled charge fails it |
| 5 | the Monte Carlo gate would reject a correct cell by chance, because its correction covers only one class | still open and listed: the delay Monte Carlo is built with the architecture's per-class Bonferroni split, which passed at all five compared points of DFFHQNx1 CLK to QN. Correcting over every point, class, cell and corner of the release, with n raised, is not done; signoff/pending carries it |

## Listed misses

These test cases fail and stay in as expected failures, so they do not fail CI.

| case | expected | measured |
|---|---|---|
| DFFHQNx1 hold, D rising, D 320 ps by CLK 5 ps (tests/test_constraint.py) | near -20 ps, from the first review's own decks | -27.9 ps with the 10 % push-out criterion |
| Monte Carlo interval table, n = 50 and m = 2 (tests/test_montecarlo.py) | 0.82 to 1.29, as the architecture's table gives | 0.81 to 1.29 from the chi-square quantiles |
| CLK capacitance against the capacitor that gives the same 50 % driver delay (tests/test_capacitance.py) | within 10 % of the charge value | 0.358 fF against 0.470 fF, because about 40 % of the CLK charge is drawn above mid-swing, after the internal clock inverter switches. The same comparison by Elmore delay agrees within 0.1 % for both pins |
