# Constraint testbench history

A flip-flop constraint is searched on one transient that holds a set-up capture, the trial capture, a restore capture and the reference capture, in that order. The data pin holds the opposite of the trial's captured value from the operating point on, and no other capture precedes the trial but the set-up pulse, which writes the level that the operating point already holds. In a setup trial the data pin keeps that level until its measured edge, so every node of the cell starts the trial from its leakage equilibrium. In a hold trial it takes the captured value at least 150 ps (EARLY, evalsigma/nominal.py) before the clock ramp, as a data pin that changes every cycle does. The latch hold trial starts from the same history (README, Testbenches and criteria). The trial starts GAP (100 ps, evalsigma/criteria/bench.py) after the set-up pulse's falling clock edge, which is the shortest round number past the set-up capture's settle time. The restore capture writes the old state again after the trial, and the reference capture with settled data follows it, so the reference still carries the run's perturbation.

## Why the trial comes first

Until commit fb8215d the reference capture came first, then the restore capture, and the trial followed 40 ps after the restore pulse's falling clock edge. Setup with D rising then moved with that gap. The values below are signed searches on DFFHQNx1 at TT, on the code of commit a8ee126 with the gap made a setting of the point, before the floor on extracted resistors.

| gap (ps) | setup, D rising, 40 by 40 ps | setup, D rising, 320 by 5 ps | hold, D falling, 40 by 40 ps | hold, D falling, 320 by 5 ps |
|---|---|---|---|---|
| 40 | 9.4133 | 41.9475 | 15.7148 | -8.3118 |
| 80 | 9.5082 | 41.9641 | 15.7154 | -8.3092 |
| 160 | 9.5994 | 41.9878 | 15.7163 | -8.3056 |
| 320 | 9.6889 | 42.0184 | 15.7174 | -8.3018 |
| 640 | 9.7896 | 42.0556 | 15.7180 | -8.2978 |
| 1 280 | 9.8924 | 42.0999 | 15.7181 | -8.2960 |

Setup with D rising at 40 by 40 ps rose by about 0.1 ps for every doubling of the gap and had not levelled off at 1.28 ns.

We ran one transient of that testbench with a 2 ns gap and every node saved. The storage nodes (N_M5_g, N_M6_g, N_M9_g, N_M10_g), QN and both clock buffer outputs (N_M0_s, N_M1_d) were within 1 mV of their final level 80 ps after the restore pulse's falling clock edge. Two nodes were not.

| node | devices | 40 ps after the edge | 2 ns after the edge | operating point |
|---|---|---|---|---|
| N_M2_d (N_M3_s) | master input stack, NM2 (gate D) below NM3 (gate CLK inverted) | 0.461 V | 0.566 V | 0.666 V |
| N_M21_s (N_M20_d) | slave feedback stack, NM21 above NM20 | 0.266 V | 0.107 V | 0.029 V |

Both are the middle node of a stack whose one device is off. N_M2_d charges through NM3 by subthreshold current once D is low, and it rose by 62 mV for every tenfold time from 40 ps to 1.9 ns after the edge, so it has no single time constant that a longer gap could outwait. When D rises in the trial, NM2 must first discharge it, so a higher level delays the master and raises the setup. Hold with D falling is not affected, because D is high before its trial and NM2 holds the node at ground. N_M21_s moved as far, but no searched value followed it.

Those scans and the node transient were run by scripts outside the project.

## What the trial-first testbench gives

With the trial first (commit 5a2773b, with the resistor floor), N_M2_d and N_M21_s are at their operating-point levels (0.6655 V and 0.0293 V) at the start of the trial at gaps of 100, 200 and 400 ps, against 0.6656 V and 0.0292 V at time 0. tests/test_constraint.py searches setup with D rising and hold with D falling at 40 by 40 ps and at 320 by 5 ps with the gap at two and at four times GAP, and the two values must agree within 0.05 ps. At commit fb8215d they agreed within 0.0001 ps.

| point | restore first, 40 ps gap | trial first, 100 ps gap |
|---|---|---|
| setup, D rising, 40 by 40 ps | 9.4133 | 10.5477 |
| setup, D rising, 320 by 5 ps | 41.9475 | 42.5077 |
| hold, D falling, 40 by 40 ps | 15.7148 | 15.7268 |
| hold, D falling, 320 by 5 ps | -8.3118 | -8.2365 |

The trial-first values in this table were searched before the resistor floor. With the floor, setup with D rising at 40 by 40 ps is 10.5509 ps.
