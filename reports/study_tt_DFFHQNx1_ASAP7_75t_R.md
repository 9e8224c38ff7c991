# Study of DFFHQNx1_ASAP7_75t_R at TT

Made by `evalsigma study --corner tt --cell DFFHQNx1_ASAP7_75t_R` at commit 7ebe324. This invocation took 336 s of wall time on 8 workers (8 cores on the machine) and simulated 1566 runs; every other run was read from the point store of earlier invocations, so the time is not that of the study's runs. The file is written by evalsigma/report.py.

Runs of the study, simulated now or read from the store, that needed a retry, by kind: none.

## Declared sigmas

These are assumptions of the study, not kit data. Scaling all of them by one factor scales every sigma by nearly that factor.

| parameter | one-fin sigma |
|---|---|
| DELVTRAND | 25 mV / sqrt(nfin) |
| U0MULT | 4 % / sqrt(nfin) |
| L | 0.4 nm |
| TFIN | 0.2 nm / sqrt(nfin) |

## Monte Carlo level

Every class is judged at the level 0.05 / m with m = 1374, the count of Monte Carlo intervals of the release: 5 compared points on delay grids and 6 on constraint grids, times the delay and constraint sigma tables of each cell (DFFHQNx1 4 and 4, DFFHQNx2 4 and 4, DHLx1 8 and 4, DLLx1 8 and 4, ICGx1 6 and 8, SDFHx1 4 and 24), times 3 corners (config/grids.toml). At n = 200 the true sigma then lies between 0.825 and 1.251 times the sample sigma, against 0.885 to 1.147 when the five points of one class were the whole count, so the intervals and class bounds below are wider than in the first study.

## CLK_QN

Sigma in ps. The interval is the Monte Carlo sigma's chi-square interval at the class's Bonferroni-corrected level, and every full and screened sigma must lie inside it and within the class bound of the Monte Carlo sigma.

| table | point | full | screened | screened against full | Monte Carlo (n) | interval | verdict |
|---|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 1.882 | 1.869 | -0.70 % | 1.908 (200) | 1.574 to 2.388 | pass |
| cell_rise | 5 ps 46.08 fF | 9.542 | 9.524 | -0.20 % | 10.035 (200) | 8.280 to 12.558 | pass |
| cell_rise | 320 ps 0.72 fF | 9.151 | 9.134 | -0.18 % | 9.094 (200) | 7.503 to 11.380 | pass |
| cell_rise | 320 ps 46.08 fF | 13.093 | 13.011 | -0.63 % | 13.276 (200) | 10.954 to 16.614 | pass |
| cell_rise | 40 ps 5.76 fF | 2.858 | 2.840 | -0.61 % | 2.726 (200) | 2.250 to 3.412 | pass |
| cell_fall | 5 ps 0.72 fF | 2.657 | 2.644 | -0.50 % | 2.681 (200) | 2.212 to 3.355 | pass |
| cell_fall | 5 ps 46.08 fF | 8.221 | 8.220 | -0.01 % | 8.511 (200) | 7.023 to 10.652 | pass |
| cell_fall | 320 ps 0.72 fF | 9.569 | 9.551 | -0.19 % | 9.706 (200) | 8.008 to 12.146 | pass |
| cell_fall | 320 ps 46.08 fF | 12.344 | 12.295 | -0.40 % | 11.689 (200) | 9.645 to 14.629 | pass |
| cell_fall | 40 ps 5.76 fF | 3.521 | 3.503 | -0.50 % | 3.822 (200) | 3.154 to 4.783 | pass |
| rise_transition | 5 ps 0.72 fF | 0.705 | 0.701 | -0.58 % | 0.698 (200) | 0.576 to 0.873 | pass |
| rise_transition | 5 ps 46.08 fF | 16.185 | 16.160 | -0.15 % | 17.321 (200) | 14.292 to 21.676 | pass |
| rise_transition | 320 ps 0.72 fF | 0.705 | 0.702 | -0.45 % | 0.705 (200) | 0.582 to 0.882 | pass |
| rise_transition | 320 ps 46.08 fF | 16.184 | 16.160 | -0.15 % | 16.088 (200) | 13.275 to 20.133 | pass |
| rise_transition | 40 ps 5.76 fF | 2.153 | 2.150 | -0.15 % | 2.225 (200) | 1.836 to 2.784 | pass |
| fall_transition | 5 ps 0.72 fF | 1.079 | 1.074 | -0.53 % | 1.098 (200) | 0.906 to 1.374 | pass |
| fall_transition | 5 ps 46.08 fF | 11.049 | 11.049 | -0.00 % | 11.120 (200) | 9.176 to 13.916 | pass |
| fall_transition | 320 ps 0.72 fF | 1.032 | 1.025 | -0.63 % | 1.054 (200) | 0.870 to 1.319 | pass |
| fall_transition | 320 ps 46.08 fF | 11.049 | 11.049 | -0.00 % | 10.952 (200) | 9.037 to 13.706 | pass |
| fall_transition | 40 ps 5.76 fF | 1.559 | 1.559 | -0.00 % | 1.613 (200) | 1.331 to 2.018 | pass |

### Class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| clock_to_output rise | 2.830 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| clock_to_output fall | 2.492 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| transition rise | 3.692 | 200 | 3.64e-05 | 1374 | 5 ps 46.08 fF |
| transition fall | 2.370 | 200 | 3.64e-05 | 1374 | 5 ps 46.08 fF |

### Runs per method and screen

Each method's runs at a point as it would need them on its own. The screened count is 1 + 4 M + 2 S D: the charge run, a plus and a minus probe of each parameter and edge, and the central differences of the kept pairs. A transistor is kept when its channel charge on either edge reaches 0.1 of the largest charge of a transistor outside the output stage on that edge.

| point | full | screened | screened over full | kept (rise, fall, all) | reference (rise, fall) | kept parameters |
|---|---|---|---|---|---|---|
| 5 ps 0.72 fF | 193 | 137 | 0.710 | 10, 8, 15 | NM0 0.965 fC, NM0 1.025 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness; fall_transition: threshold_voltage, mobility, fin_thickness |
| 5 ps 46.08 fF | 193 | 145 | 0.751 | 10, 9, 16 | NM0 0.980 fC, NM0 1.043 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness, gate_length; fall_transition: threshold_voltage, mobility, fin_thickness, gate_length |
| 320 ps 0.72 fF | 193 | 129 | 0.668 | 9, 9, 14 | NM0 0.985 fC, NM0 1.060 fC | cell_rise: threshold_voltage, fin_thickness, mobility; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, fin_thickness, mobility; fall_transition: threshold_voltage, mobility, fin_thickness |
| 320 ps 46.08 fF | 193 | 137 | 0.710 | 9, 10, 15 | NM0 1.012 fC, NM0 1.108 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, fin_thickness, mobility; fall_transition: threshold_voltage, mobility, fin_thickness, gate_length |
| 40 ps 5.76 fF | 193 | 137 | 0.710 | 9, 9, 15 | NM0 0.957 fC, NM0 1.017 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness; fall_transition: threshold_voltage, mobility, gate_length, fin_thickness |

Kept transistors, and the share of the full variance that all four parameters of the kept transistors hold:

- 5 ps 0.72 fF: rise NM0 NM6 NM7 NM13 NM14 NM15 NM17 NM19 NM22 NM23; fall NM0 NM2 NM5 NM10 NM11 NM13 NM18 NM19; held cell_rise 99.59 %, cell_fall 99.82 %, rise_transition 99.68 %, fall_transition 99.83 %
- 5 ps 46.08 fF: rise NM0 NM6 NM7 NM13 NM14 NM15 NM17 NM19 NM22 NM23; fall NM0 NM2 NM4 NM5 NM10 NM11 NM13 NM18 NM19; held cell_rise 99.98 %, cell_fall 99.98 %, rise_transition 100.00 %, fall_transition 100.00 %
- 320 ps 0.72 fF: rise NM0 NM6 NM7 NM12 NM13 NM14 NM19 NM22 NM23; fall NM0 NM2 NM5 NM10 NM11 NM12 NM13 NM18 NM19; held cell_rise 99.97 %, cell_fall 99.97 %, rise_transition 99.69 %, fall_transition 99.77 %
- 320 ps 46.08 fF: rise NM0 NM6 NM7 NM12 NM13 NM14 NM19 NM22 NM23; fall NM0 NM2 NM4 NM5 NM10 NM11 NM12 NM13 NM18 NM19; held cell_rise 99.98 %, cell_fall 99.98 %, rise_transition 100.00 %, fall_transition 100.00 %
- 40 ps 5.76 fF: rise NM0 NM6 NM7 NM13 NM14 NM17 NM19 NM22 NM23; fall NM0 NM2 NM4 NM5 NM10 NM11 NM13 NM18 NM19; held cell_rise 99.80 %, cell_fall 99.92 %, rise_transition 100.00 %, fall_transition 100.00 %

### Forward differences

The screened sigma by one-sided differences (one run a pair at plus one sigma) beside the central one. Forward differences are used only if every sigma lies within 1 % of the central one and within 3 % of the full one.

| table | point | central | forward | forward against central | forward against full | runs (central, forward) |
|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 1.8687 | 1.8032 | -3.50 % | -4.18 % | 137, 77 |
| cell_fall | 5 ps 0.72 fF | 2.6442 | 2.5435 | -3.81 % | -4.29 % | 137, 77 |
| rise_transition | 5 ps 0.72 fF | 0.7013 | 0.6616 | -5.67 % | -6.22 % | 137, 77 |
| fall_transition | 5 ps 0.72 fF | 1.0737 | 1.0098 | -5.95 % | -6.45 % | 137, 77 |
| cell_rise | 5 ps 46.08 fF | 9.5237 | 9.0811 | -4.65 % | -4.83 % | 145, 81 |
| cell_fall | 5 ps 46.08 fF | 8.2199 | 7.8426 | -4.59 % | -4.60 % | 145, 81 |
| rise_transition | 5 ps 46.08 fF | 16.1602 | 15.4129 | -4.62 % | -4.77 % | 145, 81 |
| fall_transition | 5 ps 46.08 fF | 11.0488 | 10.5018 | -4.95 % | -4.95 % | 145, 81 |
| cell_rise | 320 ps 0.72 fF | 9.1340 | 9.0199 | -1.25 % | -1.43 % | 129, 73 |
| cell_fall | 320 ps 0.72 fF | 9.5510 | 9.4396 | -1.17 % | -1.35 % | 129, 73 |
| rise_transition | 320 ps 0.72 fF | 0.7020 | 0.6668 | -5.01 % | -5.44 % | 129, 73 |
| fall_transition | 320 ps 0.72 fF | 1.0253 | 0.9751 | -4.90 % | -5.49 % | 129, 73 |
| cell_rise | 320 ps 46.08 fF | 13.0108 | 12.6202 | -3.00 % | -3.61 % | 137, 77 |
| cell_fall | 320 ps 46.08 fF | 12.2947 | 11.9782 | -2.57 % | -2.97 % | 137, 77 |
| rise_transition | 320 ps 46.08 fF | 16.1599 | 15.4129 | -4.62 % | -4.77 % | 137, 77 |
| fall_transition | 320 ps 46.08 fF | 11.0486 | 10.5013 | -4.95 % | -4.95 % | 137, 77 |
| cell_rise | 40 ps 5.76 fF | 2.8403 | 2.7509 | -3.15 % | -3.74 % | 137, 77 |
| cell_fall | 40 ps 5.76 fF | 3.5033 | 3.3707 | -3.79 % | -4.27 % | 137, 77 |
| rise_transition | 40 ps 5.76 fF | 2.1498 | 2.0595 | -4.20 % | -4.34 % | 137, 77 |
| fall_transition | 40 ps 5.76 fF | 1.5591 | 1.5017 | -3.68 % | -3.68 % | 137, 77 |

Worst against central: 5.95 % (fall_transition at 5 ps 0.72 fF). Worst against full: 6.45 % (fall_transition at 5 ps 0.72 fF). The screened method keeps central differences.

### Playback of the sensitivity model

| table | point | worst error (ps) | limit (ps) | RMS residual over sigma |
|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 0.883 | 2.566 | 0.132 |
| cell_fall | 5 ps 0.72 fF | 1.420 | 2.044 | 0.133 |
| rise_transition | 5 ps 0.72 fF | 0.418 | 2.000 | 0.160 |
| fall_transition | 5 ps 0.72 fF | 0.919 | 2.000 | 0.188 |
| cell_rise | 5 ps 46.08 fF | 6.647 | 10.378 | 0.109 |
| cell_fall | 5 ps 46.08 fF | 3.722 | 9.575 | 0.102 |
| rise_transition | 5 ps 46.08 fF | 11.229 | 17.861 | 0.098 |
| fall_transition | 5 ps 46.08 fF | 5.232 | 14.974 | 0.097 |
| cell_rise | 320 ps 0.72 fF | 2.638 | 5.907 | 0.071 |
| cell_fall | 320 ps 0.72 fF | 3.428 | 5.846 | 0.072 |
| rise_transition | 320 ps 0.72 fF | 0.406 | 2.000 | 0.155 |
| fall_transition | 320 ps 0.72 fF | 0.995 | 2.000 | 0.194 |
| cell_rise | 320 ps 46.08 fF | 6.636 | 12.532 | 0.097 |
| cell_fall | 320 ps 46.08 fF | 2.803 | 12.393 | 0.086 |
| rise_transition | 320 ps 46.08 fF | 11.632 | 17.830 | 0.101 |
| fall_transition | 320 ps 46.08 fF | 4.020 | 14.920 | 0.097 |
| cell_rise | 40 ps 5.76 fF | 1.848 | 4.677 | 0.120 |
| cell_fall | 40 ps 5.76 fF | 1.114 | 3.799 | 0.107 |
| rise_transition | 40 ps 5.76 fF | 0.913 | 2.839 | 0.106 |
| fall_transition | 40 ps 5.76 fF | 0.652 | 3.022 | 0.127 |

## Setup and hold

The constraint t0 is the committed NLDM value. Sensitivities come from the implicit function theorem, dt/dP = -(dF/dP) / (dF/dt), with safe steps: a pair whose run loses the capture or leaves the band where the nominal slope holds is run again at half the step, down to a sixteenth of sigma, and then searched directly. Every Monte Carlo sample is searched directly from its linear prediction plus and minus 4 sigma, widened in 2 sigma steps up to five times. Sigma in ps; the points are the constrained (D) slew by the related (CLK) slew.

| class | arc | point | t0 | full | screened | screened against full | Monte Carlo (n) | interval | widened samples | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| setup rise | setup_rising rise_constraint | 5 by 5 ps | 10.604 | 1.431 | 1.424 | -0.50 % | 1.312 (200) | 1.082 to 1.641 | 0 | MISS |
| setup rise | setup_rising rise_constraint | 5 by 320 ps | -11.976 | 8.769 | 8.739 | -0.35 % | 8.726 (200) | 7.200 to 10.920 | 0 | pass |
| setup rise | setup_rising rise_constraint | 320 by 5 ps | 42.510 | 7.327 | 7.312 | -0.20 % | 7.306 (200) | 6.028 to 9.143 | 0 | pass |
| setup rise | setup_rising rise_constraint | 320 by 320 ps | 10.523 | 11.165 | 11.124 | -0.36 % | 11.111 (200) | 9.168 to 13.904 | 0 | pass |
| setup rise | setup_rising rise_constraint | 40 by 40 ps | 10.551 | 1.905 | 1.897 | -0.43 % | 1.818 (200) | 1.500 to 2.275 | 0 | MISS |
| setup rise | setup_rising rise_constraint | 320 by 40 ps | 32.309 | 7.362 | 7.347 | -0.20 % | 7.673 (200) | 6.331 to 9.603 | 0 | pass |
| setup fall | setup_rising fall_constraint | 5 by 5 ps | 2.577 | 2.024 | 2.021 | -0.16 % | 1.962 (200) | 1.619 to 2.456 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 5 by 320 ps | -47.142 | 9.340 | 9.299 | -0.44 % | 8.527 (200) | 7.036 to 10.672 | 0 | pass |
| setup fall | setup_rising fall_constraint | 320 by 5 ps | 42.477 | 7.069 | 7.052 | -0.24 % | 6.420 (200) | 5.297 to 8.034 | 0 | pass |
| setup fall | setup_rising fall_constraint | 320 by 320 ps | -14.425 | 12.317 | 12.289 | -0.23 % | 11.561 (200) | 9.539 to 14.468 | 0 | pass |
| setup fall | setup_rising fall_constraint | 40 by 40 ps | -0.566 | 2.340 | 2.326 | -0.63 % | 2.543 (200) | 2.099 to 3.183 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 320 by 40 ps | 30.851 | 7.186 | 7.167 | -0.26 % | 7.177 (200) | 5.922 to 8.982 | 0 | pass |
| hold rise | hold_rising rise_constraint | 5 by 5 ps | -3.992 | 0.515 | 0.512 | -0.47 % | 0.522 (200) | 0.430 to 0.653 | 0 | pass |
| hold rise | hold_rising rise_constraint | 5 by 320 ps | 15.669 | 8.622 | 8.593 | -0.33 % | 8.576 (200) | 7.076 to 10.732 | 0 | pass |
| hold rise | hold_rising rise_constraint | 320 by 5 ps | -27.828 | 6.886 | 6.861 | -0.37 % | 7.176 (200) | 5.921 to 8.980 | 0 | pass |
| hold rise | hold_rising rise_constraint | 320 by 320 ps | -4.956 | 10.815 | 10.779 | -0.34 % | 10.519 (200) | 8.680 to 13.164 | 0 | pass |
| hold rise | hold_rising rise_constraint | 40 by 40 ps | -4.729 | 1.762 | 1.757 | -0.29 % | 1.709 (200) | 1.410 to 2.139 | 0 | pass |
| hold rise | hold_rising rise_constraint | 320 by 40 ps | -21.035 | 6.972 | 6.946 | -0.37 % | 6.271 (200) | 5.174 to 7.847 | 0 | pass |
| hold fall | hold_rising fall_constraint | 5 by 5 ps | 11.548 | 0.980 | 0.972 | -0.86 % | 0.936 (200) | 0.773 to 1.172 | 0 | MISS |
| hold fall | hold_rising fall_constraint | 5 by 320 ps | 55.617 | 8.881 | 8.844 | -0.42 % | 9.194 (200) | 7.586 to 11.506 | 0 | pass |
| hold fall | hold_rising fall_constraint | 320 by 5 ps | -8.236 | 7.998 | 7.956 | -0.52 % | 8.403 (200) | 6.933 to 10.516 | 0 | MISS |
| hold fall | hold_rising fall_constraint | 320 by 320 ps | 43.577 | 12.126 | 12.044 | -0.67 % | 11.518 (200) | 9.504 to 14.414 | 0 | pass |
| hold fall | hold_rising fall_constraint | 40 by 40 ps | 15.727 | 2.095 | 2.082 | -0.60 % | 2.020 (200) | 1.667 to 2.528 | 0 | pass |
| hold fall | hold_rising fall_constraint | 320 by 40 ps | 0.843 | 8.540 | 8.495 | -0.52 % | 7.990 (200) | 6.593 to 9.999 | 0 | pass |

### Constraint class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| setup rise | 2.368 | 200 | 3.64e-05 | 1374 | setup_rising rise_constraint 320 by 320 ps |
| setup fall | 2.464 | 200 | 3.64e-05 | 1374 | setup_rising fall_constraint 320 by 320 ps |
| hold rise | 2.242 | 200 | 3.64e-05 | 1374 | hold_rising rise_constraint 320 by 320 ps |
| hold fall | 2.455 | 200 | 3.64e-05 | 1374 | hold_rising fall_constraint 320 by 320 ps |

### Constraint runs and steps

Runs of each method at a point as it would need them on its own. Shrunk counts the pairs whose step was halved at least once, direct the pairs searched directly, recentred the direct searches that left the predicted bracket for the nominal one. The slope step is the h at which the two one-sided slopes of dF/dt agreed within 10 % (unsettled where none did, so every pair was searched directly).

| arc | point | runs full, screened, Monte Carlo | full shrunk, direct, recentred | screened shrunk, direct, recentred | slope step (ps) | kept transistors | kept parameters |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 211, 126, 1132 | 4, 0, 0 | 4, 0, 0 | 0.25 | 14 | threshold_voltage, mobility, gate_length |
| setup_rising rise_constraint | 5 by 320 ps | 1106, 536, 1764 | 0, 96, 0 | 0, 34, 0 | 0.03125 (unsettled) | 17 | threshold_voltage, fin_thickness |
| setup_rising rise_constraint | 320 by 5 ps | 217, 149, 1340 | 5, 0, 0 | 5, 0, 0 | 0.5 | 16 | threshold_voltage, fin_thickness, mobility |
| setup_rising rise_constraint | 320 by 320 ps | 475, 381, 1750 | 25, 8, 0 | 13, 8, 0 | 0.0625 | 18 | threshold_voltage, fin_thickness |
| setup_rising rise_constraint | 40 by 40 ps | 239, 170, 1228 | 10, 0, 0 | 10, 0, 0 | 0.125 | 15 | threshold_voltage, fin_thickness, mobility |
| setup_rising rise_constraint | 320 by 40 ps | 253, 185, 1381 | 8, 1, 0 | 7, 1, 0 | 0.25 | 15 | threshold_voltage, fin_thickness, mobility |
| setup_rising fall_constraint | 5 by 5 ps | 247, 186, 1186 | 11, 0, 0 | 11, 0, 0 | 0.125 | 12 | threshold_voltage, mobility, fin_thickness, gate_length |
| setup_rising fall_constraint | 5 by 320 ps | 365, 233, 1696 | 21, 4, 0 | 9, 4, 0 | 0.0625 | 14 | threshold_voltage, fin_thickness |
| setup_rising fall_constraint | 320 by 5 ps | 219, 145, 1286 | 7, 0, 0 | 7, 0, 0 | 0.5 | 16 | threshold_voltage, mobility, gate_length |
| setup_rising fall_constraint | 320 by 320 ps | 304, 233, 1380 | 16, 2, 0 | 14, 2, 0 | 0.25 | 15 | threshold_voltage, fin_thickness, mobility |
| setup_rising fall_constraint | 40 by 40 ps | 223, 124, 1155 | 6, 0, 0 | 6, 0, 0 | 0.25 | 11 | threshold_voltage, mobility, fin_thickness |
| setup_rising fall_constraint | 320 by 40 ps | 256, 180, 1314 | 10, 1, 0 | 8, 1, 0 | 0.25 | 15 | threshold_voltage, mobility, gate_length |
| hold_rising rise_constraint | 5 by 5 ps | 261, 199, 1014 | 14, 0, 0 | 14, 0, 0 | 0.03125 | 16 | threshold_voltage, mobility, fin_thickness |
| hold_rising rise_constraint | 5 by 320 ps | 1414, 617, 2145 | 0, 96, 0 | 0, 34, 0 | 0.03125 (unsettled) | 17 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 320 by 5 ps | 282, 193, 1444 | 15, 1, 0 | 12, 1, 0 | 0.125 | 18 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 320 by 320 ps | 621, 503, 2142 | 29, 11, 4 | 13, 10, 4 | 0.03125 | 18 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 40 by 40 ps | 339, 278, 1137 | 20, 2, 0 | 16, 2, 0 | 0.03125 | 16 | threshold_voltage, fin_thickness, mobility |
| hold_rising rise_constraint | 320 by 40 ps | 370, 265, 1514 | 21, 4, 0 | 12, 4, 0 | 0.0625 | 17 | threshold_voltage, fin_thickness |
| hold_rising fall_constraint | 5 by 5 ps | 227, 126, 1080 | 8, 0, 0 | 8, 0, 0 | 0.125 | 11 | threshold_voltage, mobility, gate_length |
| hold_rising fall_constraint | 5 by 320 ps | 283, 173, 1458 | 14, 1, 0 | 10, 1, 0 | 0.125 | 14 | threshold_voltage, fin_thickness |
| hold_rising fall_constraint | 320 by 5 ps | 233, 120, 1314 | 10, 0, 0 | 9, 0, 0 | 0.5 | 13 | threshold_voltage, mobility |
| hold_rising fall_constraint | 320 by 320 ps | 275, 181, 1407 | 13, 2, 0 | 10, 2, 0 | 0.5 | 11 | threshold_voltage, mobility, fin_thickness |
| hold_rising fall_constraint | 40 by 40 ps | 223, 125, 1108 | 7, 0, 0 | 7, 0, 0 | 0.25 | 11 | threshold_voltage, mobility, gate_length |
| hold_rising fall_constraint | 320 by 40 ps | 235, 123, 1301 | 12, 0, 0 | 11, 0, 0 | 0.5 | 13 | threshold_voltage, mobility |

### The screen on both sides of the cliff

The charge screen keeps a transistor whose channel charge reaches the fraction of the reference in the t0 run or in the first trial past the cliff, where the capture is lost. The cliff is bracketed by steps from t0 that double from 0.8 ps and then bisected to 0.1 ps; the trial past it has no output edge, so its window closes as long after its clock ramp starts as the t0 run's did. The screen of the t0 run alone is run beside it for this table; the library uses the two-sided one.

| arc | point | t0 (ps) | trial past the cliff (ps) | cliff runs | kept, t0 run alone | kept, both runs | kept only past the cliff | screened runs, t0 run alone | screened runs, both | screened against full, t0 run alone | screened against full, both |
|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 10.604 | 7.204 | 10 | 12 | 14 | NM7 NM16 | 104 | 126 | -1.72 % | -0.50 % |
| setup_rising rise_constraint | 5 by 320 ps | -11.976 | -12.576 | 5 | 14 | 17 | NM6 NM16 NM17 | 455 | 536 | -0.40 % | -0.35 % |
| setup_rising rise_constraint | 320 by 5 ps | 42.510 | 36.760 | 11 | 14 | 16 | NM7 NM16 | 126 | 149 | -0.26 % | -0.20 % |
| setup_rising rise_constraint | 320 by 320 ps | 10.523 | 9.423 | 6 | 15 | 18 | NM6 NM16 NM17 | 351 | 381 | -0.43 % | -0.36 % |
| setup_rising rise_constraint | 40 by 40 ps | 10.551 | 8.751 | 8 | 12 | 15 | NM7 NM16 NM17 | 142 | 170 | -0.73 % | -0.43 % |
| setup_rising rise_constraint | 320 by 40 ps | 32.309 | 28.359 | 11 | 13 | 15 | NM7 NM16 | 162 | 185 | -0.25 % | -0.20 % |
| setup_rising fall_constraint | 5 by 5 ps | 2.577 | -1.423 | 10 | 10 | 12 | NM4 NM5 | 160 | 186 | -0.37 % | -0.16 % |
| setup_rising fall_constraint | 5 by 320 ps | -47.142 | -48.742 | 7 | 12 | 14 | NM4 NM5 | 214 | 233 | -0.44 % | -0.44 % |
| setup_rising fall_constraint | 320 by 5 ps | 42.477 | 36.877 | 11 | 14 | 16 | NM4 NM5 | 122 | 145 | -0.27 % | -0.24 % |
| setup_rising fall_constraint | 320 by 320 ps | -14.425 | -19.025 | 10 | 13 | 15 | NM4 NM5 | 211 | 233 | -0.24 % | -0.23 % |
| setup_rising fall_constraint | 40 by 40 ps | -0.566 | -4.166 | 10 | 9 | 11 | NM4 NM5 | 102 | 124 | -0.79 % | -0.63 % |
| setup_rising fall_constraint | 320 by 40 ps | 30.851 | 25.651 | 11 | 13 | 15 | NM4 NM5 | 157 | 180 | -0.29 % | -0.26 % |
| hold_rising rise_constraint | 5 by 5 ps | -3.992 | -4.592 | 5 | 13 | 16 | NM4 NM5 NM18 | 166 | 199 | -6.72 % | -0.47 % |
| hold_rising rise_constraint | 5 by 320 ps | 15.669 | 15.369 | 5 | 15 | 17 | NM4 NM5 | 558 | 617 | -0.34 % | -0.33 % |
| hold_rising rise_constraint | 320 by 5 ps | -27.828 | -30.028 | 8 | 14 | 18 | NM4 NM5 NM12 NM18 | 159 | 193 | -0.78 % | -0.37 % |
| hold_rising rise_constraint | 320 by 320 ps | -4.956 | -5.356 | 5 | 16 | 18 | NM4 NM5 | 482 | 503 | -0.35 % | -0.34 % |
| hold_rising rise_constraint | 40 by 40 ps | -4.729 | -5.379 | 6 | 12 | 16 | NM4 NM5 NM15 NM18 | 232 | 278 | -1.74 % | -0.29 % |
| hold_rising rise_constraint | 320 by 40 ps | -21.035 | -22.635 | 6 | 14 | 17 | NM4 NM5 NM18 | 245 | 265 | -0.79 % | -0.37 % |
| hold_rising fall_constraint | 5 by 5 ps | 11.548 | 8.648 | 8 | 11 | 11 | none | 118 | 126 | -0.86 % | -0.86 % |
| hold_rising fall_constraint | 5 by 320 ps | 55.617 | 53.967 | 9 | 12 | 14 | NM6 NM16 | 154 | 173 | -0.44 % | -0.42 % |
| hold_rising fall_constraint | 320 by 5 ps | -8.236 | -20.236 | 12 | 13 | 13 | none | 108 | 120 | -0.52 % | -0.52 % |
| hold_rising fall_constraint | 320 by 320 ps | 43.577 | 35.127 | 13 | 11 | 11 | none | 168 | 181 | -0.67 % | -0.67 % |
| hold_rising fall_constraint | 40 by 40 ps | 15.727 | 11.927 | 11 | 11 | 11 | none | 114 | 125 | -0.60 % | -0.60 % |
| hold_rising fall_constraint | 320 by 40 ps | 0.843 | -10.107 | 13 | 13 | 13 | none | 110 | 123 | -0.52 % | -0.52 % |

### Constraint playback

The sensitivity model's linear prediction of each sample against its searched value. Beside it is the same model with its constant and its 12 coefficients of largest |C s| refitted by least squares on the same samples. The fit is made on the samples it is measured on, so it shows how far they lie from any linear model near the sensitivity model, and it is no check of the written sigma.

| arc | point | worst error (ps) | limit (ps) | RMS residual over sigma | fit's worst error (ps) | fit's limit (ps) | fit's RMS residual over sigma |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 1.352 | 2.000 | 0.198 | 0.995 | 2.000 | 0.140 |
| setup_rising rise_constraint | 5 by 320 ps | 1.895 | 2.000 | 0.042 | 1.435 | 2.000 | 0.038 |
| setup_rising rise_constraint | 320 by 5 ps | 2.718 | 2.000 | 0.075 | 1.961 | 2.000 | 0.053 |
| setup_rising rise_constraint | 320 by 320 ps | 1.828 | 2.000 | 0.048 | 1.522 | 2.000 | 0.040 |
| setup_rising rise_constraint | 40 by 40 ps | 1.632 | 2.000 | 0.125 | 1.246 | 2.000 | 0.096 |
| setup_rising rise_constraint | 320 by 40 ps | 1.913 | 2.000 | 0.082 | 1.476 | 2.000 | 0.052 |
| setup_rising fall_constraint | 5 by 5 ps | 1.122 | 2.000 | 0.164 | 0.803 | 2.000 | 0.123 |
| setup_rising fall_constraint | 5 by 320 ps | 1.315 | 2.000 | 0.045 | 1.229 | 2.000 | 0.038 |
| setup_rising fall_constraint | 320 by 5 ps | 1.697 | 2.189 | 0.061 | 1.504 | 2.189 | 0.050 |
| setup_rising fall_constraint | 320 by 320 ps | 2.971 | 2.000 | 0.046 | 2.448 | 2.000 | 0.043 |
| setup_rising fall_constraint | 40 by 40 ps | 1.376 | 2.000 | 0.108 | 1.064 | 2.000 | 0.085 |
| setup_rising fall_constraint | 320 by 40 ps | 2.456 | 2.000 | 0.070 | 2.015 | 2.000 | 0.053 |
| hold_rising rise_constraint | 5 by 5 ps | 0.188 | 2.000 | 0.073 | 0.159 | 2.000 | 0.066 |
| hold_rising rise_constraint | 5 by 320 ps | 1.514 | 2.000 | 0.045 | 1.031 | 2.000 | 0.034 |
| hold_rising rise_constraint | 320 by 5 ps | 2.117 | 2.000 | 0.067 | 1.918 | 2.000 | 0.057 |
| hold_rising rise_constraint | 320 by 320 ps | 2.819 | 2.000 | 0.054 | 2.733 | 2.000 | 0.053 |
| hold_rising rise_constraint | 40 by 40 ps | 0.255 | 2.000 | 0.039 | 0.211 | 2.000 | 0.029 |
| hold_rising rise_constraint | 320 by 40 ps | 1.209 | 2.000 | 0.053 | 1.090 | 2.000 | 0.045 |
| hold_rising fall_constraint | 5 by 5 ps | 0.305 | 2.000 | 0.099 | 0.243 | 2.000 | 0.082 |
| hold_rising fall_constraint | 5 by 320 ps | 1.630 | 2.000 | 0.046 | 1.280 | 2.000 | 0.033 |
| hold_rising fall_constraint | 320 by 5 ps | 4.656 | 2.000 | 0.113 | 3.326 | 2.000 | 0.087 |
| hold_rising fall_constraint | 320 by 320 ps | 3.933 | 2.000 | 0.083 | 2.710 | 2.000 | 0.055 |
| hold_rising fall_constraint | 40 by 40 ps | 0.603 | 2.000 | 0.062 | 0.583 | 2.000 | 0.061 |
| hold_rising fall_constraint | 320 by 40 ps | 2.829 | 2.000 | 0.105 | 2.250 | 2.000 | 0.080 |

### Where the constraint model breaks

At every compared constraint point the model gains second-order terms, with P in sigma units: t = t0 + sum C P + 1/2 sum H_ab P_a P_b over a chosen set of pairs. H_aa = (t(+2) + t(-2) - 2 t0) / 4 comes from direct searches at plus and minus 2 sigma of pair a, and H_ab = (t(+2, +2) - t(+2, 0) - t(0, +2) + t0) / 4 from one more search with both pairs at plus 2 sigma. Those searches start from the second-order prediction and stop at 0.01 ps, and t0 is searched again at that tolerance for the differences. The fitted surface is a least-squares quadratic on designed runs of its own seed. No term reads a Monte Carlo sample. The second-order sigma is sqrt(sum (C s)^2 + tr(H^2) / 2), its mean shift tr(H) / 2 and its skewness (3 g'Hg + tr(H^3)) / sigma^3 with g = C s. The mean shift is compared with the samples' nonlinear mean, the mean of t - t0 - sum C P, and the skewness with the samples' own, each with a 95 % normal interval for reading (no check uses them). Runs count every run of the candidate's searches as it would need them alone, with the searches in parentheses. The written sigma stays the first-order screened sigma; a table enters the library when the chosen model plays back within the limit at every compared point and its sigma lies within 1 % of the first-order full sigma.

| candidate | terms |
|---|---|
| top8 | diagonal and mixed terms among the 8 pairs of largest |C s| |
| top12 | diagonal and mixed terms among the 12 pairs of largest |C s| |
| threshold_kept | diagonal and mixed terms among the threshold voltages of every kept transistor |
| diagonal_kept | the diagonal of every kept pair and of the 8 pairs of largest |C s|, with mixed terms among those 8 |
| fitted8 | a quadratic surface in the 8 pairs of largest |C s|, fitted by least squares on designed runs (twice as many as its 45 unknowns) |
| held8 | the constant and the second-order terms of the 8 pairs of largest |C s|, fitted by least squares on the designed runs of fitted8 with the first-order terms held at the full method's C s (37 unknowns) |

#### Every candidate at the scored points

| arc | point | model | worst error (ps) | RMS residual over sigma | sigma (against first order) | mean shift (ps) | skewness | runs (searches) | samples' nonlinear mean (ps) | samples' skewness | Monte Carlo runs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 320 by 5 ps | linear | 2.718 MISS | 0.075 | 7.327 | 0 | 0 | 217 | +0.352 (+0.293 to +0.411) | -0.008 (-0.345 to +0.329) | 1340 |
| setup_rising rise_constraint | 320 by 5 ps | top8 | 0.382 pass | 0.016 | 7.338 (+0.15 %) | +0.321 | +0.069 | 236 (45) | +0.352 (+0.293 to +0.411) | -0.008 (-0.345 to +0.329) | 1340 |
| setup_rising rise_constraint | 320 by 5 ps | top12 | 0.441 pass | 0.015 | 7.338 (+0.15 %) | +0.340 | +0.069 | 478 (91) | +0.352 (+0.293 to +0.411) | -0.008 (-0.345 to +0.329) | 1340 |
| setup_rising rise_constraint | 320 by 5 ps | threshold_kept | 0.520 pass | 0.018 | 7.338 (+0.15 %) | +0.320 | +0.064 | 804 (153) | +0.352 (+0.293 to +0.411) | -0.008 (-0.345 to +0.329) | 1340 |
| setup_rising rise_constraint | 320 by 5 ps | diagonal_kept | 0.366 pass | 0.014 | 7.338 (+0.15 %) | +0.344 | +0.069 | 648 (127) | +0.352 (+0.293 to +0.411) | -0.008 (-0.345 to +0.329) | 1340 |
| setup_rising rise_constraint | 320 by 5 ps | fitted8 | 0.443 pass | 0.017 | 7.332 (+0.07 %) | +0.296 | +0.062 | 559 (91) | +0.352 (+0.293 to +0.411) | -0.008 (-0.345 to +0.329) | 1340 |
| setup_rising rise_constraint | 320 by 5 ps | held8 | 0.434 pass | 0.018 | 7.337 (+0.13 %) | +0.308 | +0.074 | 559 (91) | +0.352 (+0.293 to +0.411) | -0.008 (-0.345 to +0.329) | 1340 |
| setup_rising fall_constraint | 320 by 320 ps | linear | 2.971 MISS | 0.046 | 12.317 | 0 | 0 | 304 | +0.129 (+0.057 to +0.200) | +0.051 (-0.286 to +0.388) | 1380 |
| setup_rising fall_constraint | 320 by 320 ps | top8 | 1.837 pass | 0.025 | 12.327 (+0.08 %) | -0.006 | +0.001 | 266 (45) | +0.129 (+0.057 to +0.200) | +0.051 (-0.286 to +0.388) | 1380 |
| setup_rising fall_constraint | 320 by 320 ps | top12 | 1.894 pass | 0.022 | 12.328 (+0.09 %) | +0.028 | +0.002 | 519 (91) | +0.129 (+0.057 to +0.200) | +0.051 (-0.286 to +0.388) | 1380 |
| setup_rising fall_constraint | 320 by 320 ps | threshold_kept | 1.480 pass | 0.018 | 12.328 (+0.09 %) | +0.097 | +0.002 | 756 (136) | +0.129 (+0.057 to +0.200) | +0.051 (-0.286 to +0.388) | 1380 |
| setup_rising fall_constraint | 320 by 320 ps | diagonal_kept | 1.896 pass | 0.024 | 12.327 (+0.09 %) | +0.068 | +0.001 | 636 (119) | +0.129 (+0.057 to +0.200) | +0.051 (-0.286 to +0.388) | 1380 |
| setup_rising fall_constraint | 320 by 320 ps | fitted8 | 1.564 pass | 0.029 | 12.387 (+0.57 %) | +0.052 | +0.001 | 652 (91) | +0.129 (+0.057 to +0.200) | +0.051 (-0.286 to +0.388) | 1380 |
| setup_rising fall_constraint | 320 by 320 ps | held8 | 1.841 pass | 0.030 | 12.328 (+0.09 %) | +0.088 | -0.005 | 652 (91) | +0.129 (+0.057 to +0.200) | +0.051 (-0.286 to +0.388) | 1380 |
| setup_rising fall_constraint | 320 by 40 ps | linear | 2.456 MISS | 0.070 | 7.186 | 0 | 0 | 256 | +0.317 (+0.262 to +0.371) | +0.181 (-0.156 to +0.518) | 1314 |
| setup_rising fall_constraint | 320 by 40 ps | top8 | 0.502 pass | 0.014 | 7.193 (+0.10 %) | +0.280 | +0.052 | 237 (45) | +0.317 (+0.262 to +0.371) | +0.181 (-0.156 to +0.518) | 1314 |
| setup_rising fall_constraint | 320 by 40 ps | top12 | 0.384 pass | 0.011 | 7.194 (+0.11 %) | +0.297 | +0.051 | 474 (91) | +0.317 (+0.262 to +0.371) | +0.181 (-0.156 to +0.518) | 1314 |
| setup_rising fall_constraint | 320 by 40 ps | threshold_kept | 0.442 pass | 0.013 | 7.194 (+0.11 %) | +0.289 | +0.051 | 708 (136) | +0.317 (+0.262 to +0.371) | +0.181 (-0.156 to +0.518) | 1314 |
| setup_rising fall_constraint | 320 by 40 ps | diagonal_kept | 0.462 pass | 0.014 | 7.193 (+0.10 %) | +0.291 | +0.052 | 610 (119) | +0.317 (+0.262 to +0.371) | +0.181 (-0.156 to +0.518) | 1314 |
| setup_rising fall_constraint | 320 by 40 ps | fitted8 | 0.586 pass | 0.015 | 7.224 (+0.53 %) | +0.287 | +0.043 | 539 (91) | +0.317 (+0.262 to +0.371) | +0.181 (-0.156 to +0.518) | 1314 |
| setup_rising fall_constraint | 320 by 40 ps | held8 | 0.473 pass | 0.014 | 7.194 (+0.11 %) | +0.302 | +0.043 | 539 (91) | +0.317 (+0.262 to +0.371) | +0.181 (-0.156 to +0.518) | 1314 |
| hold_rising rise_constraint | 320 by 5 ps | linear | 2.117 MISS | 0.067 | 6.886 | 0 | 0 | 282 | -0.235 (-0.294 to -0.176) | +0.149 (-0.188 to +0.486) | 1444 |
| hold_rising rise_constraint | 320 by 5 ps | top8 | 0.432 pass | 0.015 | 6.893 (+0.09 %) | -0.177 | -0.055 | 253 (45) | -0.235 (-0.294 to -0.176) | +0.149 (-0.188 to +0.486) | 1444 |
| hold_rising rise_constraint | 320 by 5 ps | top12 | 0.373 pass | 0.012 | 6.893 (+0.09 %) | -0.160 | -0.055 | 493 (91) | -0.235 (-0.294 to -0.176) | +0.149 (-0.188 to +0.486) | 1444 |
| hold_rising rise_constraint | 320 by 5 ps | threshold_kept | 0.619 pass | 0.016 | 6.893 (+0.09 %) | -0.123 | -0.052 | 994 (190) | -0.235 (-0.294 to -0.176) | +0.149 (-0.188 to +0.486) | 1444 |
| hold_rising rise_constraint | 320 by 5 ps | diagonal_kept | 0.454 pass | 0.015 | 6.893 (+0.09 %) | -0.142 | -0.055 | 554 (105) | -0.235 (-0.294 to -0.176) | +0.149 (-0.188 to +0.486) | 1444 |
| hold_rising rise_constraint | 320 by 5 ps | fitted8 | 0.353 pass | 0.014 | 6.904 (+0.25 %) | -0.199 | -0.052 | 599 (91) | -0.235 (-0.294 to -0.176) | +0.149 (-0.188 to +0.486) | 1444 |
| hold_rising rise_constraint | 320 by 5 ps | held8 | 0.349 pass | 0.015 | 6.893 (+0.10 %) | -0.196 | -0.056 | 599 (91) | -0.235 (-0.294 to -0.176) | +0.149 (-0.188 to +0.486) | 1444 |
| hold_rising rise_constraint | 320 by 320 ps | linear | 2.819 MISS | 0.054 | 10.815 | 0 | 0 | 621 | -0.007 (-0.086 to +0.072) | +0.090 (-0.247 to +0.427) | 2142 |
| hold_rising rise_constraint | 320 by 320 ps | top8 | 0.798 pass | 0.018 | 10.825 (+0.09 %) | -0.060 | +0.010 | 298 (45) | -0.007 (-0.086 to +0.072) | +0.090 (-0.247 to +0.427) | 2142 |
| hold_rising rise_constraint | 320 by 320 ps | top12 | 0.750 pass | 0.015 | 10.826 (+0.10 %) | -0.069 | +0.009 | 555 (91) | -0.007 (-0.086 to +0.072) | +0.090 (-0.247 to +0.427) | 2142 |
| hold_rising rise_constraint | 320 by 320 ps | threshold_kept | 0.746 pass | 0.015 | 10.826 (+0.10 %) | -0.037 | +0.008 | 1063 (190) | -0.007 (-0.086 to +0.072) | +0.090 (-0.247 to +0.427) | 2142 |
| hold_rising rise_constraint | 320 by 320 ps | diagonal_kept | 0.674 pass | 0.017 | 10.826 (+0.09 %) | -0.031 | +0.010 | 559 (101) | -0.007 (-0.086 to +0.072) | +0.090 (-0.247 to +0.427) | 2142 |
| hold_rising rise_constraint | 320 by 320 ps | fitted8 | 0.566 pass | 0.017 | 10.836 (+0.19 %) | -0.063 | +0.007 | 787 (91) | -0.007 (-0.086 to +0.072) | +0.090 (-0.247 to +0.427) | 2142 |
| hold_rising rise_constraint | 320 by 320 ps | held8 | 0.705 pass | 0.018 | 10.826 (+0.10 %) | -0.089 | +0.009 | 787 (91) | -0.007 (-0.086 to +0.072) | +0.090 (-0.247 to +0.427) | 2142 |
| hold_rising fall_constraint | 320 by 5 ps | linear | 4.656 MISS | 0.113 | 7.998 | 0 | 0 | 233 | +0.507 (+0.395 to +0.619) | +0.093 (-0.243 to +0.430) | 1314 |
| hold_rising fall_constraint | 320 by 5 ps | top8 | 1.794 pass | 0.053 | 8.028 (+0.38 %) | +0.382 | +0.133 | 237 (45) | +0.507 (+0.395 to +0.619) | +0.093 (-0.243 to +0.430) | 1314 |
| hold_rising fall_constraint | 320 by 5 ps | top12 | 1.755 pass | 0.047 | 8.030 (+0.40 %) | +0.483 | +0.141 | 476 (91) | +0.507 (+0.395 to +0.619) | +0.093 (-0.243 to +0.430) | 1314 |
| hold_rising fall_constraint | 320 by 5 ps | threshold_kept | 1.729 pass | 0.045 | 8.030 (+0.41 %) | +0.469 | +0.138 | 555 (105) | +0.507 (+0.395 to +0.619) | +0.093 (-0.243 to +0.430) | 1314 |
| hold_rising fall_constraint | 320 by 5 ps | diagonal_kept | 1.571 pass | 0.049 | 8.029 (+0.39 %) | +0.477 | +0.133 | 432 (83) | +0.507 (+0.395 to +0.619) | +0.093 (-0.243 to +0.430) | 1314 |
| hold_rising fall_constraint | 320 by 5 ps | fitted8 | 1.519 pass | 0.049 | 8.143 (+1.82 %) | +0.345 | +0.128 | 522 (91) | +0.507 (+0.395 to +0.619) | +0.093 (-0.243 to +0.430) | 1314 |
| hold_rising fall_constraint | 320 by 5 ps | held8 | 2.127 MISS | 0.057 | 8.020 (+0.28 %) | +0.375 | +0.109 | 522 (91) | +0.507 (+0.395 to +0.619) | +0.093 (-0.243 to +0.430) | 1314 |
| hold_rising fall_constraint | 320 by 320 ps | linear | 3.933 MISS | 0.083 | 12.126 | 0 | 0 | 275 | +0.689 (+0.596 to +0.782) | +0.100 (-0.237 to +0.437) | 1407 |
| hold_rising fall_constraint | 320 by 320 ps | top8 | 2.228 MISS | 0.047 | 12.136 (+0.09 %) | +0.514 | +0.045 | 253 (45) | +0.689 (+0.596 to +0.782) | +0.100 (-0.237 to +0.437) | 1407 |
| hold_rising fall_constraint | 320 by 320 ps | top12 | 2.034 MISS | 0.040 | 12.138 (+0.10 %) | +0.583 | +0.049 | 496 (91) | +0.689 (+0.596 to +0.782) | +0.100 (-0.237 to +0.437) | 1407 |
| hold_rising fall_constraint | 320 by 320 ps | threshold_kept | 2.228 MISS | 0.044 | 12.137 (+0.10 %) | +0.556 | +0.045 | 425 (78) | +0.689 (+0.596 to +0.782) | +0.100 (-0.237 to +0.437) | 1407 |
| hold_rising fall_constraint | 320 by 320 ps | diagonal_kept | 2.032 MISS | 0.043 | 12.137 (+0.09 %) | +0.632 | +0.045 | 506 (95) | +0.689 (+0.596 to +0.782) | +0.100 (-0.237 to +0.437) | 1407 |
| hold_rising fall_constraint | 320 by 320 ps | fitted8 | 1.627 pass | 0.046 | 12.035 (-0.75 %) | +0.527 | +0.051 | 584 (91) | +0.689 (+0.596 to +0.782) | +0.100 (-0.237 to +0.437) | 1407 |
| hold_rising fall_constraint | 320 by 320 ps | held8 | 2.374 MISS | 0.053 | 12.134 (+0.07 %) | +0.473 | +0.037 | 584 (91) | +0.689 (+0.596 to +0.782) | +0.100 (-0.237 to +0.437) | 1407 |
| hold_rising fall_constraint | 40 by 40 ps | linear | 0.603 pass | 0.062 | 2.095 | 0 | 0 | 223 | -0.005 (-0.022 to +0.013) | -0.111 (-0.448 to +0.226) | 1108 |
| hold_rising fall_constraint | 40 by 40 ps | top8 | 0.418 pass | 0.051 | 2.097 (+0.07 %) | -0.049 | -0.058 | 229 (45) | -0.005 (-0.022 to +0.013) | -0.111 (-0.448 to +0.226) | 1108 |
| hold_rising fall_constraint | 40 by 40 ps | top12 | 0.403 pass | 0.042 | 2.097 (+0.09 %) | -0.023 | -0.060 | 463 (91) | -0.005 (-0.022 to +0.013) | -0.111 (-0.448 to +0.226) | 1108 |
| hold_rising fall_constraint | 40 by 40 ps | threshold_kept | 0.444 pass | 0.042 | 2.097 (+0.10 %) | -0.032 | -0.059 | 396 (78) | -0.005 (-0.022 to +0.013) | -0.111 (-0.448 to +0.226) | 1108 |
| hold_rising fall_constraint | 40 by 40 ps | diagonal_kept | 0.424 pass | 0.045 | 2.097 (+0.09 %) | -0.032 | -0.057 | 483 (95) | -0.005 (-0.022 to +0.013) | -0.111 (-0.448 to +0.226) | 1108 |
| hold_rising fall_constraint | 40 by 40 ps | fitted8 | 0.359 pass | 0.048 | 2.105 (+0.45 %) | -0.047 | -0.052 | 475 (91) | -0.005 (-0.022 to +0.013) | -0.111 (-0.448 to +0.226) | 1108 |
| hold_rising fall_constraint | 40 by 40 ps | held8 | 0.396 pass | 0.051 | 2.097 (+0.09 %) | -0.047 | -0.063 | 475 (91) | -0.005 (-0.022 to +0.013) | -0.111 (-0.448 to +0.226) | 1108 |
| hold_rising fall_constraint | 320 by 40 ps | linear | 2.829 MISS | 0.105 | 8.540 | 0 | 0 | 235 | +0.509 (+0.417 to +0.601) | +0.005 (-0.332 to +0.342) | 1301 |
| hold_rising fall_constraint | 320 by 40 ps | top8 | 1.865 pass | 0.048 | 8.576 (+0.41 %) | +0.551 | +0.185 | 241 (45) | +0.509 (+0.417 to +0.601) | +0.005 (-0.332 to +0.342) | 1301 |
| hold_rising fall_constraint | 320 by 40 ps | top12 | 0.805 pass | 0.037 | 8.579 (+0.45 %) | +0.655 | +0.196 | 483 (91) | +0.509 (+0.417 to +0.601) | +0.005 (-0.332 to +0.342) | 1301 |
| hold_rising fall_constraint | 320 by 40 ps | threshold_kept | 0.899 pass | 0.035 | 8.579 (+0.46 %) | +0.647 | +0.193 | 558 (105) | +0.509 (+0.417 to +0.601) | +0.005 (-0.332 to +0.342) | 1301 |
| hold_rising fall_constraint | 320 by 40 ps | diagonal_kept | 1.226 pass | 0.042 | 8.577 (+0.43 %) | +0.657 | +0.185 | 427 (81) | +0.509 (+0.417 to +0.601) | +0.005 (-0.332 to +0.342) | 1301 |
| hold_rising fall_constraint | 320 by 40 ps | fitted8 | 1.714 pass | 0.050 | 8.604 (+0.74 %) | +0.530 | +0.119 | 553 (91) | +0.509 (+0.417 to +0.601) | +0.005 (-0.332 to +0.342) | 1301 |
| hold_rising fall_constraint | 320 by 40 ps | held8 | 1.733 pass | 0.049 | 8.567 (+0.31 %) | +0.521 | +0.124 | 553 (91) | +0.509 (+0.417 to +0.601) | +0.005 (-0.332 to +0.342) | 1301 |

The rule: the cheapest candidate that plays back within the limit at every compared point wins, as long as it costs fewer runs than the Monte Carlo at that point. Candidates that pass at every scored point, cheapest first: fitted8. The rule picks fitted8; config/grids.toml names fitted8.

#### The chosen model (fitted8) at every compared point

| arc | point | linear worst error (ps) | worst error (ps) | limit (ps) | RMS residual over sigma | sigma (against first order) | mean shift (ps) | skewness | runs (searches) | samples' nonlinear mean (ps) | samples' skewness | Monte Carlo runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 1.352 | 0.443 pass | 2.000 | 0.090 | 1.453 (+1.56 %) | +0.121 | +0.337 | 501 (91) | +0.170 (+0.143 to +0.198) | +1.072 (+0.735 to +1.409) | 1132 |
| setup_rising rise_constraint | 5 by 320 ps | 1.895 | 0.366 pass | 2.000 | 0.015 | 8.798 (+0.32 %) | -0.173 | -0.041 | 717 (91) | -0.106 (-0.154 to -0.058) | -0.500 (-0.837 to -0.163) | 1764 |
| setup_rising rise_constraint | 320 by 5 ps | 2.718 | 0.443 pass | 2.420 | 0.017 | 7.332 (+0.07 %) | +0.296 | +0.062 | 559 (91) | +0.352 (+0.293 to +0.411) | -0.008 (-0.345 to +0.329) | 1340 |
| setup_rising rise_constraint | 320 by 320 ps | 1.828 | 0.800 pass | 2.000 | 0.023 | 11.196 (+0.28 %) | +0.119 | +0.004 | 665 (91) | +0.257 (+0.192 to +0.322) | -0.120 (-0.457 to +0.217) | 1750 |
| setup_rising rise_constraint | 40 by 40 ps | 1.632 | 0.516 pass | 2.000 | 0.069 | 1.954 (+2.58 %) | +0.073 | +0.069 | 513 (91) | +0.131 (+0.105 to +0.157) | +0.154 (-0.183 to +0.490) | 1228 |
| setup_rising rise_constraint | 320 by 40 ps | 1.913 | 0.492 pass | 2.000 | 0.020 | 7.358 (-0.04 %) | +0.379 | +0.062 | 564 (91) | +0.469 (+0.411 to +0.527) | +0.183 (-0.154 to +0.520) | 1381 |
| setup_rising fall_constraint | 5 by 5 ps | 1.122 | 0.361 pass | 2.000 | 0.056 | 1.977 (-2.33 %) | +0.211 | +0.408 | 505 (91) | +0.202 (+0.168 to +0.237) | +0.878 (+0.541 to +1.215) | 1186 |
| setup_rising fall_constraint | 5 by 320 ps | 1.315 | 0.685 pass | 2.000 | 0.017 | 9.386 (+0.50 %) | -0.225 | -0.026 | 672 (91) | -0.178 (-0.224 to -0.131) | -0.071 (-0.408 to +0.266) | 1696 |
| setup_rising fall_constraint | 320 by 5 ps | 1.697 | 0.390 pass | 2.000 | 0.018 | 7.107 (+0.54 %) | +0.226 | +0.047 | 530 (91) | +0.211 (+0.164 to +0.257) | -0.033 (-0.370 to +0.304) | 1286 |
| setup_rising fall_constraint | 320 by 320 ps | 2.971 | 1.564 pass | 2.000 | 0.029 | 12.387 (+0.57 %) | +0.052 | +0.001 | 652 (91) | +0.129 (+0.057 to +0.200) | +0.051 (-0.286 to +0.388) | 1380 |
| setup_rising fall_constraint | 40 by 40 ps | 1.376 | 0.613 pass | 2.000 | 0.060 | 2.421 (+3.46 %) | +0.076 | +0.118 | 518 (91) | +0.148 (+0.116 to +0.180) | +0.054 (-0.283 to +0.391) | 1155 |
| setup_rising fall_constraint | 320 by 40 ps | 2.456 | 0.586 pass | 2.000 | 0.015 | 7.224 (+0.53 %) | +0.287 | +0.043 | 539 (91) | +0.317 (+0.262 to +0.371) | +0.181 (-0.156 to +0.518) | 1314 |
| hold_rising rise_constraint | 5 by 5 ps | 0.188 | 0.093 pass | 2.000 | 0.056 | 0.519 (+0.88 %) | -0.009 | -0.003 | 631 (91) | +0.010 (+0.005 to +0.015) | +0.083 (-0.254 to +0.420) | 1014 |
| hold_rising rise_constraint | 5 by 320 ps | 1.514 | 0.334 pass | 2.000 | 0.013 | 8.660 (+0.45 %) | +0.215 | +0.050 | 800 (91) | +0.237 (+0.194 to +0.280) | +0.276 (-0.061 to +0.613) | 2145 |
| hold_rising rise_constraint | 320 by 5 ps | 2.117 | 0.353 pass | 2.000 | 0.014 | 6.904 (+0.25 %) | -0.199 | -0.052 | 599 (91) | -0.235 (-0.294 to -0.176) | +0.149 (-0.188 to +0.486) | 1444 |
| hold_rising rise_constraint | 320 by 320 ps | 2.819 | 0.566 pass | 2.000 | 0.017 | 10.836 (+0.19 %) | -0.063 | +0.007 | 787 (91) | -0.007 (-0.086 to +0.072) | +0.090 (-0.247 to +0.427) | 2142 |
| hold_rising rise_constraint | 40 by 40 ps | 0.255 | 0.172 pass | 2.000 | 0.026 | 1.761 (-0.08 %) | +0.022 | +0.016 | 593 (91) | +0.041 (+0.034 to +0.049) | +0.071 (-0.266 to +0.408) | 1137 |
| hold_rising rise_constraint | 320 by 40 ps | 1.209 | 0.275 pass | 2.000 | 0.016 | 6.980 (+0.11 %) | -0.209 | -0.044 | 622 (91) | -0.148 (-0.189 to -0.106) | -0.012 (-0.349 to +0.325) | 1514 |
| hold_rising fall_constraint | 5 by 5 ps | 0.305 | 0.342 pass | 2.000 | 0.082 | 1.016 (+3.63 %) | +0.036 | -0.075 | 465 (91) | +0.042 (+0.031 to +0.054) | +0.165 (-0.172 to +0.502) | 1080 |
| hold_rising fall_constraint | 5 by 320 ps | 1.630 | 0.474 pass | 2.858 | 0.012 | 8.881 (-0.00 %) | +0.250 | +0.062 | 618 (91) | +0.265 (+0.218 to +0.311) | -0.095 (-0.432 to +0.242) | 1458 |
| hold_rising fall_constraint | 320 by 5 ps | 4.656 | 1.519 pass | 2.000 | 0.049 | 8.143 (+1.82 %) | +0.345 | +0.128 | 522 (91) | +0.507 (+0.395 to +0.619) | +0.093 (-0.243 to +0.430) | 1314 |
| hold_rising fall_constraint | 320 by 320 ps | 3.933 | 1.627 pass | 2.000 | 0.046 | 12.035 (-0.75 %) | +0.527 | +0.051 | 584 (91) | +0.689 (+0.596 to +0.782) | +0.100 (-0.237 to +0.437) | 1407 |
| hold_rising fall_constraint | 40 by 40 ps | 0.603 | 0.359 pass | 2.000 | 0.048 | 2.105 (+0.45 %) | -0.047 | -0.052 | 475 (91) | -0.005 (-0.022 to +0.013) | -0.111 (-0.448 to +0.226) | 1108 |
| hold_rising fall_constraint | 320 by 40 ps | 2.829 | 1.714 pass | 2.000 | 0.050 | 8.604 (+0.74 %) | +0.530 | +0.119 | 553 (91) | +0.509 (+0.417 to +0.601) | +0.005 (-0.332 to +0.342) | 1301 |

### Thinning the constraint sigma grid

The written sigma table (7 by 7) and the same table on every other index (5, 20, 80 and 320 ps on both axes), each interpolated bilinearly, against a direct screened run at a point no table was built on. The limit is 5 % or 0.1 ps, whichever is larger.

| arc | point | direct | 7 by 7 | error | every other index | error | limit |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 28 by 28 ps | 1.530 | 1.597 | +4.37 % pass | 1.686 | +10.19 % MISS | 0.100 |
| setup_rising rise_constraint | 240 by 240 ps | 8.602 | 8.768 | +1.93 % pass | 8.978 | +4.37 % pass | 0.430 |
| setup_rising fall_constraint | 28 by 28 ps | 2.031 | 2.088 | +2.85 % pass | 2.194 | +8.06 % MISS | 0.102 |
| setup_rising fall_constraint | 240 by 240 ps | 9.443 | 9.592 | +1.58 % pass | 9.735 | +3.10 % pass | 0.472 |
| hold_rising rise_constraint | 28 by 28 ps | 1.297 | 1.327 | +2.25 % pass | 1.355 | +4.45 % pass | 0.100 |
| hold_rising rise_constraint | 240 by 240 ps | 8.339 | 8.470 | +1.58 % pass | 8.697 | +4.29 % pass | 0.417 |
| hold_rising fall_constraint | 28 by 28 ps | 1.629 | 1.689 | +3.70 % pass | 1.770 | +8.68 % MISS | 0.100 |
| hold_rising fall_constraint | 240 by 240 ps | 9.361 | 9.582 | +2.36 % pass | 9.817 | +4.87 % pass | 0.468 |

## Screening misses

A screening miss is a dropped pair holding at least 1 % of the full variance at its point. The list covers the compared points of this study.

| arc | table | point | transistor | parameter | share | screened against full |
|---|---|---|---|---|---|---|
| CLK_QN | cell_rise | 320 ps 46.08 fF | NM0 | fin_thickness | 1.03 % | -0.63 % |

## Misses of the bounds

- constraint: setup_rising rise_constraint at 5 by 5 ps: second-order (fitted8) sigma +1.56 % from the first-order one, over 1 %
- constraint: setup_rising rise_constraint at 40 by 40 ps: second-order (fitted8) sigma +2.58 % from the first-order one, over 1 %
- constraint: setup_rising fall_constraint at 5 by 5 ps: second-order (fitted8) sigma -2.33 % from the first-order one, over 1 %
- constraint: setup_rising fall_constraint at 40 by 40 ps: second-order (fitted8) sigma +3.46 % from the first-order one, over 1 %
- constraint: hold_rising fall_constraint at 5 by 5 ps: second-order (fitted8) sigma +3.63 % from the first-order one, over 1 %
- constraint: hold_rising fall_constraint at 320 by 5 ps: second-order (fitted8) sigma +1.82 % from the first-order one, over 1 %

![errors](study_tt_DFFHQNx1_ASAP7_75t_R_errors.png)
