# Study of DFFHQNx1_ASAP7_75t_R at TT

Made by `evalsigma study --corner tt --cell DFFHQNx1_ASAP7_75t_R` at commit f102e4f. This invocation took 23 s of wall time on 1 worker (8 cores on the machine) and simulated no run; every run was read from the point store of earlier invocations, so the time is not that of the study's runs. The file is written by evalsigma/report.py.

Runs of the study, simulated now or read from the store, that needed a retry, by kind: nodeset 1, shunt 7.

## Declared sigmas

These are assumptions of the study, not kit data. Scaling all of them by one factor scales every sigma by nearly that factor.

| parameter | one-fin sigma |
|---|---|
| DELVTRAND | 25 mV / sqrt(nfin) |
| U0MULT | 4 % / sqrt(nfin) |
| L | 0.4 nm |
| TFIN | 0.2 nm / sqrt(nfin) |

## Monte Carlo level

Every class is judged at the level 0.05 / m with m = 1230, the count of Monte Carlo intervals of the release: 5 compared points of each grid, times the sigma tables of each cell (DFFHQNx1 8, DFFHQNx2 8, DHLx1 12, DLLx1 12, ICGx1 14, SDFHx1 28), times 3 corners (config/grids.toml). At n = 200 the true sigma then lies between 0.826 and 1.250 times the sample sigma, against 0.885 to 1.147 when the five points of one class were the whole count, so the intervals and class bounds below are wider than in the first study.

## CLK_QN

Sigma in ps. The interval is the Monte Carlo sigma's chi-square interval at the class's Bonferroni-corrected level, and every full and screened sigma must lie inside it and within the class bound of the Monte Carlo sigma.

| table | point | full | screened | screened against full | Monte Carlo (n) | interval | verdict |
|---|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 1.882 | 1.869 | -0.70 % | 1.908 (200) | 1.576 to 2.384 | pass |
| cell_rise | 5 ps 46.08 fF | 9.542 | 9.524 | -0.20 % | 10.035 (200) | 8.289 to 12.540 | pass |
| cell_rise | 320 ps 0.72 fF | 9.151 | 9.134 | -0.18 % | 9.094 (200) | 7.512 to 11.363 | pass |
| cell_rise | 320 ps 46.08 fF | 13.093 | 13.011 | -0.63 % | 13.276 (200) | 10.967 to 16.590 | pass |
| cell_rise | 40 ps 5.76 fF | 2.858 | 2.840 | -0.61 % | 2.726 (200) | 2.252 to 3.407 | pass |
| cell_fall | 5 ps 0.72 fF | 2.657 | 2.644 | -0.50 % | 2.681 (200) | 2.215 to 3.350 | pass |
| cell_fall | 5 ps 46.08 fF | 8.221 | 8.220 | -0.01 % | 8.511 (200) | 7.031 to 10.636 | pass |
| cell_fall | 320 ps 0.72 fF | 9.569 | 9.551 | -0.19 % | 9.706 (200) | 8.017 to 12.128 | pass |
| cell_fall | 320 ps 46.08 fF | 12.344 | 12.295 | -0.40 % | 11.689 (200) | 9.656 to 14.607 | pass |
| cell_fall | 40 ps 5.76 fF | 3.521 | 3.503 | -0.50 % | 3.822 (200) | 3.157 to 4.776 | pass |
| rise_transition | 5 ps 0.72 fF | 0.705 | 0.701 | -0.58 % | 0.698 (200) | 0.577 to 0.872 | pass |
| rise_transition | 5 ps 46.08 fF | 16.185 | 16.160 | -0.15 % | 17.321 (200) | 14.308 to 21.644 | pass |
| rise_transition | 320 ps 0.72 fF | 0.705 | 0.702 | -0.45 % | 0.705 (200) | 0.582 to 0.881 | pass |
| rise_transition | 320 ps 46.08 fF | 16.184 | 16.160 | -0.15 % | 16.088 (200) | 13.289 to 20.103 | pass |
| rise_transition | 40 ps 5.76 fF | 2.153 | 2.150 | -0.15 % | 2.225 (200) | 1.838 to 2.780 | pass |
| fall_transition | 5 ps 0.72 fF | 1.079 | 1.074 | -0.53 % | 1.098 (200) | 0.907 to 1.372 | pass |
| fall_transition | 5 ps 46.08 fF | 11.049 | 11.049 | -0.00 % | 11.120 (200) | 9.186 to 13.896 | pass |
| fall_transition | 320 ps 0.72 fF | 1.032 | 1.025 | -0.63 % | 1.054 (200) | 0.871 to 1.317 | pass |
| fall_transition | 320 ps 46.08 fF | 11.049 | 11.049 | -0.00 % | 10.952 (200) | 9.047 to 13.686 | pass |
| fall_transition | 40 ps 5.76 fF | 1.559 | 1.559 | -0.00 % | 1.613 (200) | 1.332 to 2.015 | pass |

### Class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| clock_to_output rise | 2.811 | 200 | 4.07e-05 | 1230 | 320 ps 46.08 fF |
| clock_to_output fall | 2.475 | 200 | 4.07e-05 | 1230 | 320 ps 46.08 fF |
| transition rise | 3.668 | 200 | 4.07e-05 | 1230 | 5 ps 46.08 fF |
| transition fall | 2.355 | 200 | 4.07e-05 | 1230 | 5 ps 46.08 fF |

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
| fall_transition | 5 ps 0.72 fF | 1.0738 | 1.0098 | -5.95 % | -6.45 % | 137, 77 |
| cell_rise | 5 ps 46.08 fF | 9.5237 | 9.0811 | -4.65 % | -4.83 % | 145, 81 |
| cell_fall | 5 ps 46.08 fF | 8.2199 | 7.8426 | -4.59 % | -4.60 % | 145, 81 |
| rise_transition | 5 ps 46.08 fF | 16.1602 | 15.4129 | -4.62 % | -4.77 % | 145, 81 |
| fall_transition | 5 ps 46.08 fF | 11.0489 | 10.5018 | -4.95 % | -4.95 % | 145, 81 |
| cell_rise | 320 ps 0.72 fF | 9.1340 | 9.0199 | -1.25 % | -1.43 % | 129, 73 |
| cell_fall | 320 ps 0.72 fF | 9.5510 | 9.4396 | -1.17 % | -1.35 % | 129, 73 |
| rise_transition | 320 ps 0.72 fF | 0.7020 | 0.6668 | -5.01 % | -5.44 % | 129, 73 |
| fall_transition | 320 ps 0.72 fF | 1.0253 | 0.9751 | -4.90 % | -5.50 % | 129, 73 |
| cell_rise | 320 ps 46.08 fF | 13.0108 | 12.6202 | -3.00 % | -3.61 % | 137, 77 |
| cell_fall | 320 ps 46.08 fF | 12.2947 | 11.9778 | -2.58 % | -2.97 % | 137, 77 |
| rise_transition | 320 ps 46.08 fF | 16.1599 | 15.4129 | -4.62 % | -4.77 % | 137, 77 |
| fall_transition | 320 ps 46.08 fF | 11.0486 | 10.5012 | -4.95 % | -4.95 % | 137, 77 |
| cell_rise | 40 ps 5.76 fF | 2.8403 | 2.7509 | -3.15 % | -3.74 % | 137, 77 |
| cell_fall | 40 ps 5.76 fF | 3.5034 | 3.3707 | -3.79 % | -4.27 % | 137, 77 |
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
| cell_fall | 320 ps 46.08 fF | 2.804 | 12.393 | 0.086 |
| rise_transition | 320 ps 46.08 fF | 11.632 | 17.830 | 0.101 |
| fall_transition | 320 ps 46.08 fF | 4.018 | 14.920 | 0.097 |
| cell_rise | 40 ps 5.76 fF | 1.848 | 4.677 | 0.120 |
| cell_fall | 40 ps 5.76 fF | 1.114 | 3.799 | 0.107 |
| rise_transition | 40 ps 5.76 fF | 0.913 | 2.839 | 0.106 |
| fall_transition | 40 ps 5.76 fF | 0.652 | 3.022 | 0.127 |

## Setup and hold

The constraint t0 is the committed NLDM value. Sensitivities come from the implicit function theorem, dt/dP = -(dF/dP) / (dF/dt), with safe steps: a pair whose run loses the capture or leaves the band where the nominal slope holds is run again at half the step, down to a sixteenth of sigma, and then searched directly. Every Monte Carlo sample is searched directly from its linear prediction plus and minus 4 sigma, widened in 2 sigma steps up to five times. Sigma in ps; the points are the constrained (D) slew by the related (CLK) slew.

| class | arc | point | t0 | full | screened | screened against full | Monte Carlo (n) | interval | widened samples | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| setup rise | setup_rising rise_constraint | 5 by 5 ps | 10.027 | 1.417 | 1.392 | -1.70 % | 1.305 (200) | 1.078 to 1.631 | 0 | pass |
| setup rise | setup_rising rise_constraint | 5 by 320 ps | -13.452 | 8.771 | 8.735 | -0.41 % | 8.717 (200) | 7.201 to 10.893 | 0 | pass |
| setup rise | setup_rising rise_constraint | 320 by 5 ps | 41.947 | 7.161 | 7.121 | -0.56 % | 7.147 (200) | 5.904 to 8.931 | 0 | MISS |
| setup rise | setup_rising rise_constraint | 320 by 320 ps | 9.490 | 11.056 | 11.008 | -0.43 % | 11.003 (200) | 9.089 to 13.749 | 0 | pass |
| setup rise | setup_rising rise_constraint | 40 by 40 ps | 9.413 | 1.900 | 1.886 | -0.70 % | 1.808 (200) | 1.493 to 2.259 | 0 | pass |
| setup fall | setup_rising fall_constraint | 5 by 5 ps | 2.207 | 1.905 | 1.897 | -0.39 % | 1.926 (200) | 1.591 to 2.407 | 0 | pass |
| setup fall | setup_rising fall_constraint | 5 by 320 ps | -47.588 | 9.348 | 9.307 | -0.44 % | 8.528 (200) | 7.045 to 10.657 | 0 | pass |
| setup fall | setup_rising fall_constraint | 320 by 5 ps | 42.368 | 7.060 | 7.040 | -0.27 % | 6.408 (200) | 5.293 to 8.007 | 0 | pass |
| setup fall | setup_rising fall_constraint | 320 by 320 ps | -14.524 | 12.305 | 12.276 | -0.24 % | 11.552 (200) | 9.542 to 14.435 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 40 by 40 ps | -0.934 | 2.324 | 2.306 | -0.79 % | 2.523 (200) | 2.084 to 3.153 | 0 | pass |
| hold rise | hold_rising rise_constraint | 5 by 5 ps | -3.992 | 0.514 | 0.480 | -6.72 % | 0.522 (200) | 0.431 to 0.652 | 0 | MISS |
| hold rise | hold_rising rise_constraint | 5 by 320 ps | 15.659 | 8.622 | 8.593 | -0.33 % | 8.576 (200) | 7.084 to 10.717 | 0 | pass |
| hold rise | hold_rising rise_constraint | 320 by 5 ps | -27.830 | 6.887 | 6.833 | -0.78 % | 7.176 (200) | 5.928 to 8.967 | 0 | MISS |
| hold rise | hold_rising rise_constraint | 320 by 320 ps | -4.954 | 10.814 | 10.777 | -0.34 % | 10.520 (200) | 8.690 to 13.146 | 0 | MISS |
| hold rise | hold_rising rise_constraint | 40 by 40 ps | -4.728 | 1.762 | 1.732 | -1.74 % | 1.709 (200) | 1.412 to 2.136 | 0 | pass |
| hold fall | hold_rising fall_constraint | 5 by 5 ps | 11.536 | 0.981 | 0.973 | -0.86 % | 0.936 (200) | 0.773 to 1.170 | 0 | pass |
| hold fall | hold_rising fall_constraint | 5 by 320 ps | 55.615 | 8.879 | 8.840 | -0.44 % | 9.194 (200) | 7.595 to 11.489 | 0 | pass |
| hold fall | hold_rising fall_constraint | 320 by 5 ps | -8.312 | 7.983 | 7.941 | -0.52 % | 8.387 (200) | 6.928 to 10.481 | 0 | MISS |
| hold fall | hold_rising fall_constraint | 320 by 320 ps | 43.568 | 12.124 | 12.042 | -0.67 % | 11.518 (200) | 9.514 to 14.392 | 0 | MISS |
| hold fall | hold_rising fall_constraint | 40 by 40 ps | 15.715 | 2.095 | 2.082 | -0.60 % | 2.020 (200) | 1.669 to 2.525 | 0 | pass |

### Constraint class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| setup rise | 2.330 | 200 | 4.07e-05 | 1230 | setup_rising rise_constraint 320 by 320 ps |
| setup fall | 2.446 | 200 | 4.07e-05 | 1230 | setup_rising fall_constraint 320 by 320 ps |
| hold rise | 2.228 | 200 | 4.07e-05 | 1230 | hold_rising rise_constraint 320 by 320 ps |
| hold fall | 2.439 | 200 | 4.07e-05 | 1230 | hold_rising fall_constraint 320 by 320 ps |

### Constraint runs and steps

Runs of each method at a point as it would need them on its own. Shrunk counts the pairs whose step was halved at least once, direct the pairs searched directly, recentred the direct searches that left the predicted bracket for the nominal one. The slope step is the h at which the two one-sided slopes of dF/dt agreed within 10 % (unsettled where none did, so every pair was searched directly).

| arc | point | runs full, screened, Monte Carlo | full shrunk, direct, recentred | screened shrunk, direct, recentred | slope step (ps) | kept transistors | kept parameters |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 211, 104, 1129 | 4, 0, 0 | 4, 0, 0 | 0.25 | 12 | threshold_voltage, mobility, gate_length |
| setup_rising rise_constraint | 5 by 320 ps | 365, 250, 1750 | 19, 4, 0 | 10, 4, 0 | 0.0625 | 14 | threshold_voltage, fin_thickness |
| setup_rising rise_constraint | 320 by 5 ps | 217, 98, 1356 | 5, 0, 0 | 5, 0, 0 | 0.5 | 14 | threshold_voltage, fin_thickness |
| setup_rising rise_constraint | 320 by 320 ps | 456, 333, 1711 | 25, 7, 0 | 10, 7, 0 | 0.0625 | 15 | threshold_voltage, fin_thickness |
| setup_rising rise_constraint | 40 by 40 ps | 239, 142, 1220 | 10, 0, 0 | 9, 0, 0 | 0.125 | 12 | threshold_voltage, mobility, fin_thickness |
| setup_rising fall_constraint | 5 by 5 ps | 223, 128, 1160 | 7, 0, 0 | 7, 0, 0 | 0.25 | 10 | threshold_voltage, mobility, gate_length, fin_thickness |
| setup_rising fall_constraint | 5 by 320 ps | 367, 216, 1622 | 21, 4, 0 | 7, 4, 0 | 0.0625 | 12 | threshold_voltage, fin_thickness |
| setup_rising fall_constraint | 320 by 5 ps | 219, 122, 1285 | 7, 0, 0 | 7, 0, 0 | 0.5 | 14 | threshold_voltage, mobility, gate_length |
| setup_rising fall_constraint | 320 by 320 ps | 305, 212, 1389 | 16, 2, 0 | 14, 2, 0 | 0.25 | 13 | threshold_voltage, fin_thickness, mobility |
| setup_rising fall_constraint | 40 by 40 ps | 223, 102, 1154 | 6, 0, 0 | 6, 0, 0 | 0.25 | 9 | threshold_voltage, mobility, fin_thickness |
| hold_rising rise_constraint | 5 by 5 ps | 261, 166, 1013 | 14, 0, 0 | 12, 0, 0 | 0.03125 | 13 | threshold_voltage, mobility, fin_thickness |
| hold_rising rise_constraint | 5 by 320 ps | 1337, 546, 2155 | 0, 96, 0 | 0, 30, 0 | 0.03125 (unsettled) | 15 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 320 by 5 ps | 282, 159, 1441 | 15, 1, 0 | 10, 1, 0 | 0.125 | 14 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 320 by 320 ps | 624, 485, 2144 | 29, 11, 4 | 11, 10, 4 | 0.03125 | 16 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 40 by 40 ps | 339, 232, 1138 | 20, 2, 0 | 13, 2, 0 | 0.03125 | 12 | threshold_voltage, fin_thickness, mobility |
| hold_rising fall_constraint | 5 by 5 ps | 227, 118, 1081 | 8, 0, 0 | 8, 0, 0 | 0.125 | 11 | threshold_voltage, mobility, gate_length |
| hold_rising fall_constraint | 5 by 320 ps | 284, 155, 1472 | 14, 1, 0 | 9, 1, 0 | 0.125 | 12 | threshold_voltage, fin_thickness |
| hold_rising fall_constraint | 320 by 5 ps | 233, 108, 1316 | 10, 0, 0 | 9, 0, 0 | 0.5 | 13 | threshold_voltage, mobility |
| hold_rising fall_constraint | 320 by 320 ps | 275, 168, 1407 | 13, 2, 0 | 10, 2, 0 | 0.5 | 11 | threshold_voltage, mobility, fin_thickness |
| hold_rising fall_constraint | 40 by 40 ps | 223, 114, 1110 | 7, 0, 0 | 7, 0, 0 | 0.25 | 11 | threshold_voltage, mobility, gate_length |

### Constraint playback

The sensitivity model's linear prediction of each sample against its searched value. Beside it is the same model with its constant and its 12 coefficients of largest |C s| refitted by least squares on the same samples. The fit is made on the samples it is measured on, so it shows how far they lie from any linear model near the sensitivity model, and it is no check of the written sigma.

| arc | point | worst error (ps) | limit (ps) | RMS residual over sigma | fit's worst error (ps) | fit's limit (ps) | fit's RMS residual over sigma |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 1.361 | 2.000 | 0.196 | 1.009 | 2.000 | 0.140 |
| setup_rising rise_constraint | 5 by 320 ps | 1.885 | 2.000 | 0.041 | 1.406 | 2.000 | 0.038 |
| setup_rising rise_constraint | 320 by 5 ps | 2.295 | 2.000 | 0.069 | 1.659 | 2.000 | 0.048 |
| setup_rising rise_constraint | 320 by 320 ps | 1.732 | 2.000 | 0.045 | 1.550 | 2.000 | 0.039 |
| setup_rising rise_constraint | 40 by 40 ps | 1.714 | 2.000 | 0.135 | 1.301 | 2.000 | 0.100 |
| setup_rising fall_constraint | 5 by 5 ps | 1.298 | 2.000 | 0.165 | 0.860 | 2.000 | 0.127 |
| setup_rising fall_constraint | 5 by 320 ps | 1.260 | 2.000 | 0.042 | 1.215 | 2.000 | 0.038 |
| setup_rising fall_constraint | 320 by 5 ps | 1.551 | 2.174 | 0.059 | 1.392 | 2.174 | 0.049 |
| setup_rising fall_constraint | 320 by 320 ps | 2.738 | 2.000 | 0.045 | 2.278 | 2.000 | 0.043 |
| setup_rising fall_constraint | 40 by 40 ps | 1.374 | 2.000 | 0.107 | 1.069 | 2.000 | 0.085 |
| hold_rising rise_constraint | 5 by 5 ps | 0.188 | 2.000 | 0.072 | 0.158 | 2.000 | 0.066 |
| hold_rising rise_constraint | 5 by 320 ps | 1.507 | 2.000 | 0.047 | 1.013 | 2.000 | 0.034 |
| hold_rising rise_constraint | 320 by 5 ps | 2.115 | 2.000 | 0.068 | 1.918 | 2.000 | 0.057 |
| hold_rising rise_constraint | 320 by 320 ps | 2.811 | 2.000 | 0.054 | 2.734 | 2.000 | 0.053 |
| hold_rising rise_constraint | 40 by 40 ps | 0.256 | 2.000 | 0.039 | 0.211 | 2.000 | 0.029 |
| hold_rising fall_constraint | 5 by 5 ps | 0.307 | 2.000 | 0.100 | 0.246 | 2.000 | 0.082 |
| hold_rising fall_constraint | 5 by 320 ps | 1.627 | 2.000 | 0.046 | 1.283 | 2.000 | 0.033 |
| hold_rising fall_constraint | 320 by 5 ps | 4.667 | 2.000 | 0.114 | 3.332 | 2.000 | 0.087 |
| hold_rising fall_constraint | 320 by 320 ps | 3.920 | 2.000 | 0.084 | 2.703 | 2.000 | 0.054 |
| hold_rising fall_constraint | 40 by 40 ps | 0.604 | 2.000 | 0.063 | 0.583 | 2.000 | 0.061 |

### Thinning the constraint sigma grid

The written sigma table (7 by 7) and the same table on every other index (5, 20, 80 and 320 ps on both axes), each interpolated bilinearly, against a direct screened run at a point no table was built on. The limit is 5 % or 0.1 ps, whichever is larger.

| arc | point | direct | 7 by 7 | error | every other index | error | limit |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 28 by 28 ps | 1.522 | 1.586 | +4.24 % pass | 1.666 | +9.45 % MISS | 0.100 |
| setup_rising rise_constraint | 240 by 240 ps | 8.525 | 8.652 | +1.49 % pass | 8.877 | +4.12 % pass | 0.426 |
| setup_rising fall_constraint | 28 by 28 ps | 2.004 | 2.064 | +2.97 % pass | 2.166 | +8.07 % MISS | 0.100 |
| setup_rising fall_constraint | 240 by 240 ps | 9.422 | 9.575 | +1.63 % pass | 9.725 | +3.22 % pass | 0.471 |
| hold_rising rise_constraint | 28 by 28 ps | 1.268 | not written (left out at characterisation) | | | | |
| hold_rising rise_constraint | 240 by 240 ps | 8.339 | not written (left out at characterisation) | | | | |
| hold_rising fall_constraint | 28 by 28 ps | 1.629 | 1.689 | +3.70 % pass | 1.769 | +8.58 % MISS | 0.100 |
| hold_rising fall_constraint | 240 by 240 ps | 9.361 | 9.570 | +2.23 % pass | 9.814 | +4.84 % pass | 0.468 |

## Screening misses

A screening miss is a dropped pair holding at least 1 % of the full variance at its point.
The full method runs at the compared points only, so the list covers the compared points of the last `evalsigma characterize`.

| arc | table | point | transistor | parameter | share | screened against full |
|---|---|---|---|---|---|---|
| CLK_D_hold_rising | rise_constraint | 5 by 5 ps | NM18 | threshold_voltage | 11.33 % | -6.72 % |
| CLK_D_hold_rising | rise_constraint | 40 by 40 ps | NM18 | threshold_voltage | 2.61 % | -1.74 % |
| CLK_D_setup_rising | rise_constraint | 5 by 5 ps | NM7 | threshold_voltage | 1.64 % | -1.70 % |
| CLK_QN | cell_rise | 320 ps 46.08 fF | NM0 | fin_thickness | 1.03 % | -0.63 % |

## Misses of the bounds

- constraint: setup_rising rise_constraint at 320 by 5 ps: playback error 2.295 ps over 2.000 ps
- constraint: setup_rising fall_constraint at 320 by 320 ps: playback error 2.738 ps over 2.000 ps
- constraint: hold_rising rise_constraint at 5 by 5 ps: screened sigma -6.72 % from full, over 3 %
- constraint: hold_rising rise_constraint at 320 by 5 ps: playback error 2.115 ps over 2.000 ps
- constraint: hold_rising rise_constraint at 320 by 320 ps: playback error 2.811 ps over 2.000 ps
- constraint: hold_rising fall_constraint at 320 by 5 ps: playback error 4.667 ps over 2.000 ps
- constraint: hold_rising fall_constraint at 320 by 320 ps: playback error 3.920 ps over 2.000 ps

![errors](study_tt_DFFHQNx1_ASAP7_75t_R_errors.png)
