# Study of DLLx1_ASAP7_75t_R at TT

Made by `evalsigma study --corner tt --cell DLLx1_ASAP7_75t_R` at commit bbb1f3a. This invocation took 151 s of wall time on 8 workers (8 cores on the machine) and simulated no run; every run was read from the point store of earlier invocations, so the time is not that of the study's runs. The file is written by evalsigma/report.py.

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

## CLK_Q

Sigma in ps. The interval is the Monte Carlo sigma's chi-square interval at the class's Bonferroni-corrected level, and every full and screened sigma must lie inside it and within the class bound of the Monte Carlo sigma.

| table | point | full | screened | screened against full | Monte Carlo (n) | interval | verdict |
|---|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 1.093 | 1.086 | -0.57 % | 1.055 (200) | 0.871 to 1.321 | pass |
| cell_rise | 5 ps 46.08 fF | 9.000 | 8.985 | -0.18 % | 9.344 (200) | 7.710 to 11.694 | pass |
| cell_rise | 320 ps 0.72 fF | 8.655 | 8.629 | -0.30 % | 8.748 (200) | 7.218 to 10.948 | pass |
| cell_rise | 320 ps 46.08 fF | 12.503 | 12.480 | -0.18 % | 12.405 (200) | 10.236 to 15.525 | pass |
| cell_rise | 40 ps 5.76 fF | 2.119 | 2.113 | -0.27 % | 2.302 (200) | 1.899 to 2.881 | pass |
| cell_fall | 5 ps 0.72 fF | 1.406 | 1.405 | -0.08 % | 1.424 (200) | 1.175 to 1.782 | pass |
| cell_fall | 5 ps 46.08 fF | 7.253 | 7.253 | -0.00 % | 7.374 (200) | 6.084 to 9.228 | pass |
| cell_fall | 320 ps 0.72 fF | 8.543 | 8.518 | -0.30 % | 8.609 (200) | 7.103 to 10.773 | pass |
| cell_fall | 320 ps 46.08 fF | 11.137 | 11.083 | -0.49 % | 11.337 (200) | 9.355 to 14.188 | pass |
| cell_fall | 40 ps 5.76 fF | 2.203 | 2.188 | -0.69 % | 2.351 (200) | 1.940 to 2.942 | pass |
| rise_transition | 5 ps 0.72 fF | 0.441 | 0.440 | -0.28 % | 0.406 (200) | 0.335 to 0.508 | pass |
| rise_transition | 5 ps 46.08 fF | 16.093 | 16.069 | -0.15 % | 16.629 (200) | 13.721 to 20.811 | pass |
| rise_transition | 320 ps 0.72 fF | 0.479 | 0.476 | -0.68 % | 0.483 (200) | 0.398 to 0.604 | pass |
| rise_transition | 320 ps 46.08 fF | 16.091 | 16.066 | -0.15 % | 16.524 (200) | 13.634 to 20.679 | pass |
| rise_transition | 40 ps 5.76 fF | 2.104 | 2.101 | -0.14 % | 2.065 (200) | 1.704 to 2.584 | pass |
| fall_transition | 5 ps 0.72 fF | 0.322 | 0.321 | -0.10 % | 0.326 (200) | 0.269 to 0.408 | pass |
| fall_transition | 5 ps 46.08 fF | 11.055 | 11.055 | -0.00 % | 11.271 (200) | 9.300 to 14.105 | pass |
| fall_transition | 320 ps 0.72 fF | 0.351 | 0.350 | -0.14 % | 0.319 (200) | 0.263 to 0.399 | pass |
| fall_transition | 320 ps 46.08 fF | 11.055 | 11.055 | -0.00 % | 11.937 (200) | 9.850 to 14.939 | pass |
| fall_transition | 40 ps 5.76 fF | 1.426 | 1.426 | -0.00 % | 1.485 (200) | 1.225 to 1.858 | pass |

### Class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| clock_to_output rise | 2.644 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| clock_to_output fall | 2.417 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| transition rise | 3.545 | 200 | 3.64e-05 | 1374 | 5 ps 46.08 fF |
| transition fall | 2.545 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |

### Runs per method and screen

Each method's runs at a point as it would need them on its own. The screened count is 1 + 4 M + 2 S D: the charge run, a plus and a minus probe of each parameter and edge, and the central differences of the kept pairs. A transistor is kept when its channel charge on either edge reaches 0.1 of the largest charge of a transistor outside the output stage on that edge.

| point | full | screened | screened over full | kept (rise, fall, all) | reference (rise, fall) | kept parameters |
|---|---|---|---|---|---|---|
| 5 ps 0.72 fF | 129 | 97 | 0.752 | 6, 7, 10 | NM8 0.911 fC, NM10 0.985 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, gate_length, fin_thickness; fall_transition: threshold_voltage, mobility, gate_length, fin_thickness |
| 5 ps 46.08 fF | 129 | 97 | 0.752 | 6, 7, 10 | NM8 0.933 fC, NM10 1.128 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness, gate_length; fall_transition: threshold_voltage, mobility, fin_thickness, gate_length |
| 320 ps 0.72 fF | 129 | 105 | 0.814 | 7, 8, 11 | NM8 0.921 fC, NM10 0.969 fC | cell_rise: threshold_voltage, mobility, fin_thickness; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness; fall_transition: threshold_voltage, mobility, gate_length, fin_thickness |
| 320 ps 46.08 fF | 129 | 105 | 0.814 | 7, 8, 11 | NM8 1.026 fC, NM10 1.113 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness; fall_transition: threshold_voltage, mobility, fin_thickness, gate_length |
| 40 ps 5.76 fF | 129 | 97 | 0.752 | 6, 7, 10 | NM8 0.911 fC, NM10 1.104 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, gate_length; fall_transition: threshold_voltage, mobility, gate_length, fin_thickness |

Kept transistors, and the share of the full variance that all four parameters of the kept transistors hold:

- 5 ps 0.72 fF: rise NM1 NM2 NM3 NM8 NM14 NM15; fall NM1 NM3 NM6 NM7 NM8 NM10 NM11; held cell_rise 99.84 %, cell_fall 99.84 %, rise_transition 99.96 %, fall_transition 99.80 %
- 5 ps 46.08 fF: rise NM1 NM2 NM3 NM8 NM14 NM15; fall NM1 NM3 NM6 NM7 NM8 NM10 NM11; held cell_rise 100.00 %, cell_fall 99.99 %, rise_transition 100.00 %, fall_transition 100.00 %
- 320 ps 0.72 fF: rise NM0 NM1 NM2 NM3 NM8 NM14 NM15; fall NM0 NM1 NM3 NM6 NM7 NM8 NM10 NM11; held cell_rise 99.98 %, cell_fall 99.97 %, rise_transition 99.96 %, fall_transition 99.71 %
- 320 ps 46.08 fF: rise NM0 NM1 NM2 NM3 NM8 NM14 NM15; fall NM0 NM1 NM3 NM6 NM7 NM8 NM10 NM11; held cell_rise 99.99 %, cell_fall 99.98 %, rise_transition 100.00 %, fall_transition 100.00 %
- 40 ps 5.76 fF: rise NM1 NM2 NM3 NM8 NM14 NM15; fall NM1 NM3 NM6 NM7 NM8 NM10 NM11; held cell_rise 99.95 %, cell_fall 99.94 %, rise_transition 100.00 %, fall_transition 100.00 %

### Forward differences

The screened sigma by one-sided differences (one run a pair at plus one sigma) beside the central one. Forward differences are used only if every sigma lies within 1 % of the central one and within 3 % of the full one.

| table | point | central | forward | forward against central | forward against full | runs (central, forward) |
|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 1.0864 | 1.0436 | -3.94 % | -4.49 % | 97, 57 |
| cell_fall | 5 ps 0.72 fF | 1.4049 | 1.3502 | -3.89 % | -3.97 % | 97, 57 |
| rise_transition | 5 ps 0.72 fF | 0.4396 | 0.4154 | -5.50 % | -5.77 % | 97, 57 |
| fall_transition | 5 ps 0.72 fF | 0.3213 | 0.2986 | -7.06 % | -7.15 % | 97, 57 |
| cell_rise | 5 ps 46.08 fF | 8.9846 | 8.5509 | -4.83 % | -5.00 % | 97, 57 |
| cell_fall | 5 ps 46.08 fF | 7.2528 | 6.9102 | -4.72 % | -4.73 % | 97, 57 |
| rise_transition | 5 ps 46.08 fF | 16.0685 | 15.3276 | -4.61 % | -4.76 % | 97, 57 |
| fall_transition | 5 ps 46.08 fF | 11.0553 | 10.5131 | -4.90 % | -4.90 % | 97, 57 |
| cell_rise | 320 ps 0.72 fF | 8.6294 | 8.5115 | -1.37 % | -1.66 % | 105, 61 |
| cell_fall | 320 ps 0.72 fF | 8.5178 | 8.3969 | -1.42 % | -1.71 % | 105, 61 |
| rise_transition | 320 ps 0.72 fF | 0.4756 | 0.4587 | -3.56 % | -4.22 % | 105, 61 |
| fall_transition | 320 ps 0.72 fF | 0.3505 | 0.3348 | -4.47 % | -4.60 % | 105, 61 |
| cell_rise | 320 ps 46.08 fF | 12.4798 | 12.0894 | -3.13 % | -3.31 % | 105, 61 |
| cell_fall | 320 ps 46.08 fF | 11.0830 | 10.7725 | -2.80 % | -3.28 % | 105, 61 |
| rise_transition | 320 ps 46.08 fF | 16.0663 | 15.3253 | -4.61 % | -4.76 % | 105, 61 |
| fall_transition | 320 ps 46.08 fF | 11.0554 | 10.5128 | -4.91 % | -4.91 % | 105, 61 |
| cell_rise | 40 ps 5.76 fF | 2.1133 | 2.0523 | -2.88 % | -3.14 % | 97, 57 |
| cell_fall | 40 ps 5.76 fF | 2.1875 | 2.1275 | -2.74 % | -3.41 % | 97, 57 |
| rise_transition | 40 ps 5.76 fF | 2.1009 | 2.0079 | -4.42 % | -4.56 % | 97, 57 |
| fall_transition | 40 ps 5.76 fF | 1.4258 | 1.3540 | -5.03 % | -5.03 % | 97, 57 |

Worst against central: 7.06 % (fall_transition at 5 ps 0.72 fF). Worst against full: 7.15 % (fall_transition at 5 ps 0.72 fF). The screened method keeps central differences.

### Playback of the sensitivity model

| table | point | worst error (ps) | limit (ps) | RMS residual over sigma |
|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 0.434 | 2.000 | 0.105 |
| cell_fall | 5 ps 0.72 fF | 0.388 | 2.266 | 0.111 |
| rise_transition | 5 ps 0.72 fF | 0.179 | 2.000 | 0.124 |
| fall_transition | 5 ps 0.72 fF | 0.145 | 2.000 | 0.137 |
| cell_rise | 5 ps 46.08 fF | 4.363 | 9.579 | 0.100 |
| cell_fall | 5 ps 46.08 fF | 2.980 | 9.080 | 0.099 |
| rise_transition | 5 ps 46.08 fF | 7.670 | 18.358 | 0.092 |
| fall_transition | 5 ps 46.08 fF | 4.768 | 14.661 | 0.095 |
| cell_rise | 320 ps 0.72 fF | 2.806 | 3.025 | 0.069 |
| cell_fall | 320 ps 0.72 fF | 2.339 | 3.774 | 0.069 |
| rise_transition | 320 ps 0.72 fF | 0.608 | 2.000 | 0.267 |
| fall_transition | 320 ps 0.72 fF | 0.208 | 2.000 | 0.182 |
| cell_rise | 320 ps 46.08 fF | 4.350 | 14.454 | 0.101 |
| cell_fall | 320 ps 46.08 fF | 2.850 | 10.902 | 0.098 |
| rise_transition | 320 ps 46.08 fF | 6.236 | 23.060 | 0.091 |
| fall_transition | 320 ps 46.08 fF | 3.969 | 14.754 | 0.091 |
| cell_rise | 40 ps 5.76 fF | 0.484 | 3.418 | 0.068 |
| cell_fall | 40 ps 5.76 fF | 0.753 | 4.040 | 0.084 |
| rise_transition | 40 ps 5.76 fF | 0.711 | 3.107 | 0.081 |
| fall_transition | 40 ps 5.76 fF | 0.887 | 2.534 | 0.100 |

## D_Q

Sigma in ps. The interval is the Monte Carlo sigma's chi-square interval at the class's Bonferroni-corrected level, and every full and screened sigma must lie inside it and within the class bound of the Monte Carlo sigma.

| table | point | full | screened | screened against full | Monte Carlo (n) | interval | verdict |
|---|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 0.763 | 0.763 | -0.00 % | 0.782 (200) | 0.645 to 0.978 | pass |
| cell_rise | 5 ps 46.08 fF | 8.970 | 8.955 | -0.17 % | 8.073 (200) | 6.661 to 10.103 | pass |
| cell_rise | 320 ps 0.72 fF | 7.498 | 7.480 | -0.23 % | 7.265 (200) | 5.995 to 9.092 | pass |
| cell_rise | 320 ps 46.08 fF | 11.851 | 11.851 | -0.00 % | 12.005 (200) | 9.905 to 15.023 | pass |
| cell_rise | 40 ps 5.76 fF | 1.898 | 1.898 | -0.00 % | 1.971 (200) | 1.626 to 2.466 | pass |
| cell_fall | 5 ps 0.72 fF | 0.976 | 0.970 | -0.59 % | 0.960 (200) | 0.792 to 1.201 | pass |
| cell_fall | 5 ps 46.08 fF | 7.138 | 7.138 | -0.00 % | 7.216 (200) | 5.954 to 9.030 | pass |
| cell_fall | 320 ps 0.72 fF | 6.971 | 6.948 | -0.32 % | 6.826 (200) | 5.633 to 8.543 | pass |
| cell_fall | 320 ps 46.08 fF | 10.220 | 10.220 | -0.00 % | 10.453 (200) | 8.625 to 13.082 | pass |
| cell_fall | 40 ps 5.76 fF | 1.856 | 1.843 | -0.69 % | 1.746 (200) | 1.440 to 2.185 | pass |
| rise_transition | 5 ps 0.72 fF | 0.403 | 0.403 | -0.08 % | 0.384 (200) | 0.317 to 0.481 | pass |
| rise_transition | 5 ps 46.08 fF | 16.093 | 16.069 | -0.15 % | 14.542 (200) | 11.999 to 18.198 | pass |
| rise_transition | 320 ps 0.72 fF | 0.329 | 0.329 | -0.10 % | 0.310 (200) | 0.256 to 0.388 | pass |
| rise_transition | 320 ps 46.08 fF | 16.099 | 16.075 | -0.15 % | 16.532 (200) | 13.641 to 20.689 | pass |
| rise_transition | 40 ps 5.76 fF | 2.097 | 2.094 | -0.14 % | 2.266 (200) | 1.870 to 2.836 | pass |
| fall_transition | 5 ps 0.72 fF | 0.350 | 0.348 | -0.57 % | 0.346 (200) | 0.286 to 0.433 | pass |
| fall_transition | 5 ps 46.08 fF | 11.055 | 11.055 | -0.00 % | 11.295 (200) | 9.320 to 14.135 | pass |
| fall_transition | 320 ps 0.72 fF | 0.467 | 0.460 | -1.46 % | 0.413 (200) | 0.341 to 0.516 | pass |
| fall_transition | 320 ps 46.08 fF | 11.050 | 11.050 | -0.00 % | 11.107 (200) | 9.165 to 13.900 | pass |
| fall_transition | 40 ps 5.76 fF | 1.423 | 1.423 | -0.00 % | 1.375 (200) | 1.134 to 1.720 | pass |

### Class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| data_to_output rise | 2.559 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| data_to_output fall | 2.228 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| transition rise | 3.524 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| transition fall | 2.408 | 200 | 3.64e-05 | 1374 | 5 ps 46.08 fF |

### Runs per method and screen

Each method's runs at a point as it would need them on its own. The screened count is 1 + 4 M + 2 S D: the charge run, a plus and a minus probe of each parameter and edge, and the central differences of the kept pairs. A transistor is kept when its channel charge on either edge reaches 0.1 of the largest charge of a transistor outside the output stage on that edge.

| point | full | screened | screened over full | kept (rise, fall, all) | reference (rise, fall) | kept parameters |
|---|---|---|---|---|---|---|
| 5 ps 0.72 fF | 129 | 97 | 0.752 | 6, 7, 10 | NM2 1.143 fC, NM10 1.048 fC | cell_rise: threshold_voltage, mobility, gate_length, fin_thickness; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, gate_length; fall_transition: threshold_voltage, mobility, gate_length |
| 5 ps 46.08 fF | 129 | 97 | 0.752 | 6, 7, 10 | NM2 1.229 fC, NM10 1.192 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness, gate_length; fall_transition: threshold_voltage, mobility, fin_thickness, gate_length |
| 320 ps 0.72 fF | 129 | 97 | 0.752 | 8, 8, 10 | NM2 1.113 fC, NM10 1.049 fC | cell_rise: threshold_voltage, fin_thickness, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, fin_thickness, mobility; fall_transition: threshold_voltage, mobility |
| 320 ps 46.08 fF | 129 | 97 | 0.752 | 7, 8, 10 | NM2 1.300 fC, NM10 1.298 fC | cell_rise: threshold_voltage, mobility, gate_length, fin_thickness; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness, gate_length; fall_transition: threshold_voltage, mobility, fin_thickness, gate_length |
| 40 ps 5.76 fF | 129 | 97 | 0.752 | 6, 7, 10 | NM2 1.207 fC, NM10 1.155 fC | cell_rise: threshold_voltage, mobility, gate_length, fin_thickness; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, gate_length; fall_transition: threshold_voltage, mobility, gate_length, fin_thickness |

Kept transistors, and the share of the full variance that all four parameters of the kept transistors hold:

- 5 ps 0.72 fF: rise NM1 NM2 NM3 NM8 NM14 NM15; fall NM1 NM3 NM6 NM7 NM8 NM10 NM11; held cell_rise 100.00 %, cell_fall 100.00 %, rise_transition 99.99 %, fall_transition 99.97 %
- 5 ps 46.08 fF: rise NM1 NM2 NM3 NM8 NM14 NM15; fall NM1 NM3 NM6 NM7 NM8 NM10 NM11; held cell_rise 100.00 %, cell_fall 100.00 %, rise_transition 100.00 %, fall_transition 100.00 %
- 320 ps 0.72 fF: rise NM1 NM2 NM3 NM8 NM10 NM11 NM14 NM15; fall NM1 NM2 NM3 NM6 NM7 NM8 NM10 NM11; held cell_rise 100.00 %, cell_fall 100.00 %, rise_transition 99.95 %, fall_transition 99.93 %
- 320 ps 46.08 fF: rise NM1 NM2 NM3 NM8 NM11 NM14 NM15; fall NM1 NM2 NM3 NM6 NM7 NM8 NM10 NM11; held cell_rise 100.00 %, cell_fall 100.00 %, rise_transition 100.00 %, fall_transition 100.00 %
- 40 ps 5.76 fF: rise NM1 NM2 NM3 NM8 NM14 NM15; fall NM1 NM3 NM6 NM7 NM8 NM10 NM11; held cell_rise 100.00 %, cell_fall 100.00 %, rise_transition 100.00 %, fall_transition 100.00 %

### Forward differences

The screened sigma by one-sided differences (one run a pair at plus one sigma) beside the central one. Forward differences are used only if every sigma lies within 1 % of the central one and within 3 % of the full one.

| table | point | central | forward | forward against central | forward against full | runs (central, forward) |
|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 0.7628 | 0.7366 | -3.44 % | -3.44 % | 97, 57 |
| cell_fall | 5 ps 0.72 fF | 0.9699 | 0.9356 | -3.53 % | -4.10 % | 97, 57 |
| rise_transition | 5 ps 0.72 fF | 0.4028 | 0.3831 | -4.89 % | -4.97 % | 97, 57 |
| fall_transition | 5 ps 0.72 fF | 0.3484 | 0.3225 | -7.44 % | -7.97 % | 97, 57 |
| cell_rise | 5 ps 46.08 fF | 8.9546 | 8.5229 | -4.82 % | -4.99 % | 97, 57 |
| cell_fall | 5 ps 46.08 fF | 7.1378 | 6.7983 | -4.76 % | -4.76 % | 97, 57 |
| rise_transition | 5 ps 46.08 fF | 16.0688 | 15.3271 | -4.62 % | -4.76 % | 97, 57 |
| fall_transition | 5 ps 46.08 fF | 11.0546 | 10.5123 | -4.91 % | -4.91 % | 97, 57 |
| cell_rise | 320 ps 0.72 fF | 7.4802 | 7.3938 | -1.16 % | -1.39 % | 97, 57 |
| cell_fall | 320 ps 0.72 fF | 6.9481 | 6.8610 | -1.25 % | -1.57 % | 97, 57 |
| rise_transition | 320 ps 0.72 fF | 0.3290 | 0.3233 | -1.73 % | -1.82 % | 97, 57 |
| fall_transition | 320 ps 0.72 fF | 0.4599 | 0.4595 | -0.10 % | -1.56 % | 97, 57 |
| cell_rise | 320 ps 46.08 fF | 11.8510 | 11.4607 | -3.29 % | -3.29 % | 97, 57 |
| cell_fall | 320 ps 46.08 fF | 10.2198 | 9.9130 | -3.00 % | -3.00 % | 97, 57 |
| rise_transition | 320 ps 46.08 fF | 16.0746 | 15.3328 | -4.61 % | -4.76 % | 97, 57 |
| fall_transition | 320 ps 46.08 fF | 11.0501 | 10.5063 | -4.92 % | -4.92 % | 97, 57 |
| cell_rise | 40 ps 5.76 fF | 1.8976 | 1.8448 | -2.78 % | -2.78 % | 97, 57 |
| cell_fall | 40 ps 5.76 fF | 1.8430 | 1.7918 | -2.78 % | -3.45 % | 97, 57 |
| rise_transition | 40 ps 5.76 fF | 2.0942 | 1.9963 | -4.67 % | -4.81 % | 97, 57 |
| fall_transition | 40 ps 5.76 fF | 1.4226 | 1.3571 | -4.60 % | -4.60 % | 97, 57 |

Worst against central: 7.44 % (fall_transition at 5 ps 0.72 fF). Worst against full: 7.97 % (fall_transition at 5 ps 0.72 fF). The screened method keeps central differences.

### Playback of the sensitivity model

| table | point | worst error (ps) | limit (ps) | RMS residual over sigma |
|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 0.295 | 2.000 | 0.094 |
| cell_fall | 5 ps 0.72 fF | 0.300 | 2.000 | 0.097 |
| rise_transition | 5 ps 0.72 fF | 0.149 | 2.000 | 0.106 |
| fall_transition | 5 ps 0.72 fF | 0.142 | 2.000 | 0.137 |
| cell_rise | 5 ps 46.08 fF | 4.020 | 11.852 | 0.087 |
| cell_fall | 5 ps 46.08 fF | 4.412 | 10.483 | 0.096 |
| rise_transition | 5 ps 46.08 fF | 6.930 | 23.157 | 0.082 |
| fall_transition | 5 ps 46.08 fF | 7.247 | 18.175 | 0.099 |
| cell_rise | 320 ps 0.72 fF | 1.521 | 2.249 | 0.049 |
| cell_fall | 320 ps 0.72 fF | 1.644 | 3.143 | 0.062 |
| rise_transition | 320 ps 0.72 fF | 0.250 | 2.000 | 0.130 |
| fall_transition | 320 ps 0.72 fF | 0.283 | 2.000 | 0.134 |
| cell_rise | 320 ps 46.08 fF | 5.109 | 14.235 | 0.085 |
| cell_fall | 320 ps 46.08 fF | 3.332 | 12.377 | 0.082 |
| rise_transition | 320 ps 46.08 fF | 8.845 | 23.532 | 0.090 |
| fall_transition | 320 ps 46.08 fF | 4.810 | 17.881 | 0.092 |
| cell_rise | 40 ps 5.76 fF | 0.608 | 2.413 | 0.080 |
| cell_fall | 40 ps 5.76 fF | 0.445 | 2.996 | 0.069 |
| rise_transition | 40 ps 5.76 fF | 0.988 | 2.509 | 0.098 |
| fall_transition | 40 ps 5.76 fF | 0.535 | 2.492 | 0.088 |

## Against DHLx1_ASAP7_75t_R, the mirror cell

Nominal delay (the constraint t0 for a constraint table) and full, screened and Monte Carlo sigma of DHLx1_ASAP7_75t_R and of DLLx1_ASAP7_75t_R at the same compared points, in ps, mirror first. The nominal figures of both cells and the sigma of DHLx1_ASAP7_75t_R are read from reports/study_tt_DHLx1_ASAP7_75t_R.csv, reports/study_tt_DHLx1_ASAP7_75t_R_constraint.csv, liberty/tt/records/second_order/DHLx1_ASAP7_75t_R.json, liberty/tt/records/DLLx1_ASAP7_75t_R.json, liberty/tt/records/DHLx1_ASAP7_75t_R.json; the full-method C s of DHLx1_ASAP7_75t_R on the delay arcs is its full method at these points run again through the point store. Two figures differ when they part by more than 10 % of the larger magnitude; where any does, the 3 pairs whose full-method variance ((C s)^2) changed most are named with C s (ps per sigma) in the mirror and in this cell. The reasons for the differences are set out in doc/latch_mirror.md.

| arc | table | point | nominal | full sigma | screened sigma | Monte Carlo sigma | differ by more than 10 % | pairs whose variance moved most (mirror to this cell) |
|---|---|---|---|---|---|---|---|---|
| CLK_Q | cell_rise | 5 ps 0.72 fF | 36.962, 29.464 | 1.162, 1.093 | 1.153, 1.086 | 1.112, 1.055 | nominal | NM9 threshold_voltage -0.669 to +0.035; NM8 threshold_voltage -0.007 to -0.611; NM0 threshold_voltage -0.510 to -0.016 |
| CLK_Q | cell_fall | 5 ps 0.72 fF | 34.514, 43.798 | 1.226, 1.406 | 1.225, 1.405 | 1.236, 1.424 | nominal, full sigma, screened sigma, Monte Carlo sigma | NM1 threshold_voltage +0.035 to -0.731; NM8 threshold_voltage -0.002 to -0.562; NM0 threshold_voltage -0.552 to -0.016 |
| CLK_Q | rise_transition | 5 ps 0.72 fF | 12.579, 12.612 | 0.406, 0.441 | 0.406, 0.440 | 0.424, 0.406 | none | - |
| CLK_Q | fall_transition | 5 ps 0.72 fF | 11.887, 11.826 | 0.334, 0.322 | 0.334, 0.321 | 0.347, 0.326 | none | - |
| CLK_Q | cell_rise | 5 ps 46.08 fF | 223.169, 215.712 | 9.008, 9.000 | 8.992, 8.985 | 9.712, 9.344 | none | - |
| CLK_Q | cell_fall | 5 ps 46.08 fF | 191.907, 201.224 | 7.219, 7.253 | 7.219, 7.253 | 7.507, 7.374 | none | - |
| CLK_Q | rise_transition | 5 ps 46.08 fF | 412.877, 412.907 | 16.092, 16.093 | 16.067, 16.069 | 17.355, 16.629 | none | - |
| CLK_Q | fall_transition | 5 ps 46.08 fF | 321.269, 321.247 | 11.053, 11.055 | 11.053, 11.055 | 11.695, 11.271 | none | - |
| CLK_Q | cell_rise | 320 ps 0.72 fF | 83.160, 79.562 | 8.999, 8.655 | 8.959, 8.629 | 9.086, 8.748 | none | - |
| CLK_Q | cell_fall | 320 ps 0.72 fF | 83.658, 91.472 | 9.151, 8.543 | 9.110, 8.518 | 9.222, 8.609 | none | - |
| CLK_Q | rise_transition | 320 ps 0.72 fF | 12.578, 14.135 | 0.411, 0.479 | 0.411, 0.476 | 0.446, 0.483 | nominal, full sigma, screened sigma | NM1 threshold_voltage -0.001 to +0.203; NM15 threshold_voltage -0.370 to -0.316; NM3 threshold_voltage -0.059 to -0.187 |
| CLK_Q | fall_transition | 320 ps 0.72 fF | 13.005, 11.818 | 0.283, 0.351 | 0.283, 0.350 | 0.284, 0.319 | full sigma, screened sigma, Monte Carlo sigma | NM7 threshold_voltage -0.192 to -0.282; NM9 threshold_voltage -0.121 to +0.009; NM10 threshold_voltage -0.050 to -0.078 |
| CLK_Q | cell_rise | 320 ps 46.08 fF | 269.486, 266.425 | 12.682, 12.503 | 12.600, 12.480 | 13.201, 12.405 | none | - |
| CLK_Q | cell_fall | 320 ps 46.08 fF | 242.402, 249.701 | 11.648, 11.137 | 11.602, 11.083 | 12.001, 11.337 | none | - |
| CLK_Q | rise_transition | 320 ps 46.08 fF | 412.876, 412.932 | 16.091, 16.091 | 16.067, 16.066 | 17.084, 16.524 | none | - |
| CLK_Q | fall_transition | 320 ps 46.08 fF | 321.303, 321.237 | 11.052, 11.055 | 11.052, 11.055 | 11.733, 11.937 | none | - |
| CLK_Q | cell_rise | 40 ps 5.76 fF | 69.600, 62.620 | 2.163, 2.119 | 2.150, 2.113 | 2.119, 2.302 | nominal | NM8 threshold_voltage +0.005 to -1.273; NM0 threshold_voltage -1.247 to +0.009; NM9 threshold_voltage -0.698 to +0.038 |
| CLK_Q | cell_fall | 40 ps 5.76 fF | 64.977, 74.557 | 2.116, 2.203 | 2.115, 2.188 | 2.002, 2.351 | nominal, Monte Carlo sigma | NM0 threshold_voltage -1.281 to +0.014; NM8 threshold_voltage +0.009 to -1.246; NM1 threshold_voltage +0.038 to -0.764 |
| CLK_Q | rise_transition | 40 ps 5.76 fF | 56.083, 56.197 | 2.101, 2.104 | 2.098, 2.101 | 2.179, 2.065 | none | - |
| CLK_Q | fall_transition | 40 ps 5.76 fF | 45.393, 45.380 | 1.421, 1.426 | 1.421, 1.426 | 1.408, 1.485 | none | - |
| D_Q | cell_rise | 5 ps 0.72 fF | 22.341, 22.427 | 0.756, 0.763 | 0.756, 0.763 | 0.723, 0.782 | none | - |
| D_Q | cell_fall | 5 ps 0.72 fF | 25.692, 25.780 | 0.974, 0.976 | 0.969, 0.970 | 0.996, 0.960 | none | - |
| D_Q | rise_transition | 5 ps 0.72 fF | 12.601, 12.641 | 0.407, 0.403 | 0.406, 0.403 | 0.384, 0.384 | none | - |
| D_Q | fall_transition | 5 ps 0.72 fF | 11.834, 11.855 | 0.355, 0.350 | 0.355, 0.348 | 0.362, 0.346 | none | - |
| D_Q | cell_rise | 5 ps 46.08 fF | 208.600, 208.702 | 8.966, 8.970 | 8.951, 8.955 | 8.320, 8.073 | none | - |
| D_Q | cell_fall | 5 ps 46.08 fF | 181.793, 181.865 | 7.137, 7.138 | 7.137, 7.138 | 7.059, 7.216 | none | - |
| D_Q | rise_transition | 5 ps 46.08 fF | 412.878, 412.904 | 16.092, 16.093 | 16.067, 16.069 | 14.908, 14.542 | none | - |
| D_Q | fall_transition | 5 ps 46.08 fF | 321.275, 321.258 | 11.052, 11.055 | 11.052, 11.055 | 10.990, 11.295 | none | - |
| D_Q | cell_rise | 320 ps 0.72 fF | 59.726, 59.845 | 7.497, 7.498 | 7.479, 7.480 | 7.868, 7.265 | none | - |
| D_Q | cell_fall | 320 ps 0.72 fF | 67.568, 67.688 | 6.968, 6.971 | 6.946, 6.948 | 7.294, 6.826 | none | - |
| D_Q | rise_transition | 320 ps 0.72 fF | 18.304, 18.342 | 0.335, 0.329 | 0.335, 0.329 | 0.323, 0.310 | none | - |
| D_Q | fall_transition | 320 ps 0.72 fF | 17.572, 17.624 | 0.479, 0.467 | 0.471, 0.460 | 0.428, 0.413 | none | - |
| D_Q | cell_rise | 320 ps 46.08 fF | 248.517, 248.639 | 11.849, 11.851 | 11.849, 11.851 | 11.799, 12.005 | none | - |
| D_Q | cell_fall | 320 ps 46.08 fF | 229.359, 229.470 | 10.217, 10.220 | 10.217, 10.220 | 9.972, 10.453 | none | - |
| D_Q | rise_transition | 320 ps 46.08 fF | 413.266, 413.298 | 16.098, 16.099 | 16.073, 16.075 | 17.039, 16.532 | none | - |
| D_Q | fall_transition | 320 ps 46.08 fF | 321.860, 321.852 | 11.048, 11.050 | 11.048, 11.050 | 11.015, 11.107 | none | - |
| D_Q | cell_rise | 40 ps 5.76 fF | 52.480, 52.587 | 1.894, 1.898 | 1.894, 1.898 | 2.164, 1.971 | none | - |
| D_Q | cell_fall | 40 ps 5.76 fF | 53.865, 53.929 | 1.855, 1.856 | 1.842, 1.843 | 1.881, 1.746 | none | - |
| D_Q | rise_transition | 40 ps 5.76 fF | 56.096, 56.126 | 2.095, 2.097 | 2.092, 2.094 | 2.298, 2.266 | none | - |
| D_Q | fall_transition | 40 ps 5.76 fF | 45.408, 45.427 | 1.421, 1.423 | 1.421, 1.423 | 1.473, 1.375 | none | - |
| setup_rising (mirror setup_falling) | rise_constraint | 5 by 5 ps | 0.082, 10.283 | 0.828, 0.766 | 0.827, 0.765 | 0.916, 0.781 | nominal, Monte Carlo sigma | NM8 threshold_voltage +0.529 to -0.031; NM14 threshold_voltage +0.076 to -0.449; NM1 threshold_voltage +0.297 to -0.007 |
| setup_rising (mirror setup_falling) | rise_constraint | 5 by 320 ps | -47.334, 22.205 | 8.473, 7.890 | 8.410, 7.865 | 8.608, 7.769 | nominal | NM8 threshold_voltage +8.042 to -3.100; NM0 threshold_voltage -2.056 to +6.750; NM3 threshold_voltage -0.544 to -2.298 |
| setup_rising (mirror setup_falling) | rise_constraint | 320 by 5 ps | 40.760, 46.537 | 7.099, 7.353 | 7.085, 7.322 | 8.250, 7.073 | nominal, Monte Carlo sigma | NM2 threshold_voltage -6.846 to -7.020; NM14 threshold_voltage +0.219 to -1.118; NM10 threshold_voltage +0.920 to +1.239 |
| setup_rising (mirror setup_falling) | rise_constraint | 320 by 320 ps | -16.904, 25.262 | 11.514, 10.645 | 11.479, 10.608 | 12.422, 10.052 | nominal, Monte Carlo sigma | NM8 threshold_voltage +8.558 to -2.482; NM0 threshold_voltage -1.545 to +7.622; NM2 threshold_voltage -7.131 to -6.397 |
| setup_rising (mirror setup_falling) | rise_constraint | 40 by 40 ps | -2.819, 13.802 | 1.763, 1.630 | 1.751, 1.615 | 1.659, 1.737 | nominal | NM8 threshold_voltage +1.270 to -0.184; NM0 threshold_voltage -0.012 to +1.075; NM3 threshold_voltage -0.377 to -0.538 |
| setup_rising (mirror setup_falling) | rise_constraint | 320 by 40 ps | 29.298, 39.429 | 7.215, 7.421 | 7.200, 7.390 | 7.874, 8.003 | nominal | NM8 threshold_voltage +1.319 to -0.061; NM2 threshold_voltage -6.863 to -6.982; NM0 threshold_voltage +0.039 to +1.207 |
| setup_rising (mirror setup_falling) | fall_constraint | 5 by 5 ps | 13.330, 4.980 | 1.367, 1.394 | 1.361, 1.384 | 1.298, 1.345 | nominal | NM6 threshold_voltage -1.013 to -0.743; NM0 threshold_voltage -0.020 to +0.523; NM9 threshold_voltage -0.004 to +0.441 |
| setup_rising (mirror setup_falling) | fall_constraint | 5 by 320 ps | 23.716, -36.953 | 7.362, 8.821 | 7.329, 8.787 | 7.521, 9.602 | nominal, full sigma, screened sigma, Monte Carlo sigma | NM0 threshold_voltage -4.583 to +8.444; NM8 threshold_voltage +5.188 to -1.651; NM11 threshold_voltage -2.248 to -0.656 |
| setup_rising (mirror setup_falling) | fall_constraint | 320 by 5 ps | 53.443, 49.442 | 7.253, 7.382 | 7.234, 7.359 | 7.341, 7.105 | none | - |
| setup_rising (mirror setup_falling) | fall_constraint | 320 by 320 ps | 26.184, 0.443 | 10.318, 11.641 | 10.258, 11.615 | 10.307, 12.069 | nominal, full sigma, screened sigma, Monte Carlo sigma | NM0 threshold_voltage -3.110 to +8.684; NM8 threshold_voltage +6.990 to -1.418; NM10 threshold_voltage -6.025 to -6.801 |
| setup_rising (mirror setup_falling) | fall_constraint | 40 by 40 ps | 15.723, 2.979 | 1.822, 1.992 | 1.798, 1.983 | 1.721, 2.178 | nominal, Monte Carlo sigma | NM0 threshold_voltage -0.213 to +1.254; NM8 threshold_voltage +1.056 to -0.004; NM9 threshold_voltage -0.021 to +0.406 |
| setup_rising (mirror setup_falling) | fall_constraint | 320 by 40 ps | 45.041, 38.779 | 7.305, 7.502 | 7.263, 7.479 | 6.794, 6.826 | nominal | NM10 threshold_voltage -6.445 to -6.715; NM0 threshold_voltage -0.086 to +1.285; NM8 threshold_voltage +1.180 to +0.031 |
| hold_rising (mirror hold_falling) | rise_constraint | 5 by 5 ps | 3.050, -6.667 | 0.829, 0.533 | 0.827, 0.533 | 0.812, 0.575 | nominal, full sigma, screened sigma, Monte Carlo sigma | NM8 threshold_voltage -0.550 to +0.024; NM1 threshold_voltage -0.361 to -0.014; NM0 threshold_voltage -0.010 to -0.225 |
| hold_rising (mirror hold_falling) | rise_constraint | 5 by 320 ps | 51.715, 7.586 | 8.557, 8.462 | 8.481, 8.434 | 9.090, 8.161 | nominal, Monte Carlo sigma | NM8 threshold_voltage -8.144 to +2.164; NM0 threshold_voltage +1.957 to -7.910; NM3 threshold_voltage +0.503 to +1.367 |
| hold_rising (mirror hold_falling) | rise_constraint | 320 by 5 ps | -32.825, -36.748 | 7.434, 7.183 | 7.420, 7.169 | 7.731, 7.602 | nominal | NM2 threshold_voltage +7.153 to +6.878; NM10 threshold_voltage -1.112 to -1.385; NM8 threshold_voltage -0.663 to -0.005 |
| hold_rising (mirror hold_falling) | rise_constraint | 320 by 320 ps | 23.553, -15.960 | 11.661, 10.914 | 11.583, 10.876 | 11.868, 11.535 | nominal | NM8 threshold_voltage -8.525 to +2.327; NM0 threshold_voltage +1.567 to -7.779; NM2 threshold_voltage +7.397 to +6.728 |
| hold_rising (mirror hold_falling) | rise_constraint | 40 by 40 ps | 6.533, -9.246 | 1.788, 1.700 | 1.777, 1.691 | 1.585, 1.747 | nominal | NM8 threshold_voltage -1.252 to +0.114; NM0 threshold_voltage +0.015 to -1.156; NM1 threshold_voltage -0.427 to -0.003 |
| hold_rising (mirror hold_falling) | rise_constraint | 320 by 40 ps | -21.599, -30.394 | 7.505, 7.274 | 7.490, 7.259 | 7.351, 7.327 | nominal | NM2 threshold_voltage +7.140 to +6.854; NM8 threshold_voltage -1.286 to +0.051; NM0 threshold_voltage -0.027 to -1.247 |
| hold_rising (mirror hold_falling) | fall_constraint | 5 by 5 ps | -8.095, 0.510 | 0.746, 0.819 | 0.742, 0.813 | 0.703, 0.803 | nominal, Monte Carlo sigma | NM0 threshold_voltage +0.019 to -0.393; NM9 threshold_voltage -0.021 to -0.366; NM7 threshold_voltage +0.418 to +0.295 |
| hold_rising (mirror hold_falling) | fall_constraint | 5 by 320 ps | 10.927, 41.451 | 8.083, 8.862 | 8.062, 8.826 | 7.712, 8.433 | nominal | NM0 threshold_voltage +2.891 to -8.465; NM8 threshold_voltage -7.222 to +1.637; NM11 threshold_voltage +1.617 to +0.630 |
| hold_rising (mirror hold_falling) | fall_constraint | 320 by 5 ps | -40.872, -36.149 | 6.745, 6.970 | 6.731, 6.959 | 6.961, 6.627 | nominal | NM10 threshold_voltage +6.222 to +6.547; NM2 threshold_voltage -2.027 to -1.709; NM7 threshold_voltage +1.169 to +0.973 |
| hold_rising (mirror hold_falling) | fall_constraint | 320 by 320 ps | -15.299, 10.821 | 10.299, 11.495 | 10.245, 11.433 | 10.923, 11.621 | nominal, full sigma, screened sigma | NM0 threshold_voltage +3.046 to -8.639; NM8 threshold_voltage -7.080 to +1.462; NM10 threshold_voltage +5.945 to +6.868 |
| hold_rising (mirror hold_falling) | fall_constraint | 40 by 40 ps | -10.236, 2.612 | 1.753, 1.852 | 1.742, 1.838 | 1.819, 1.816 | nominal | NM0 threshold_voltage +0.158 to -1.250; NM8 threshold_voltage -1.115 to +0.012; NM9 threshold_voltage -0.004 to -0.463 |
| hold_rising (mirror hold_falling) | fall_constraint | 320 by 40 ps | -33.376, -25.956 | 6.825, 7.069 | 6.810, 7.056 | 6.880, 7.912 | nominal, Monte Carlo sigma | NM10 threshold_voltage +6.164 to +6.545; NM0 threshold_voltage +0.071 to -1.279; NM2 threshold_voltage -2.084 to -1.707 |

29 of 64 rows hold a figure that differs by more than 10 %.

## Transistors kept by the charge screen

The least and most of the 16 transistors kept at the compared points of each arc, and those kept at none of them. A constraint point keeps the transistors of its t0 run and of its first trial past the cliff.

| arc | kept | never kept |
|---|---|---|
| CLK_Q | 10 to 11 | NM4 NM5 NM9 NM12 NM13 |
| D_Q | 10 | NM0 NM4 NM5 NM9 NM12 NM13 |
| setup_rising rise_constraint | 8 to 16 | none |
| setup_rising fall_constraint | 11 to 16 | none |
| hold_rising rise_constraint | 14 to 16 | none |
| hold_rising fall_constraint | 12 to 16 | none |

## Setup and hold

The constraint t0 is the committed NLDM value. Sensitivities come from the implicit function theorem, dt/dP = -(dF/dP) / (dF/dt), with safe steps: a pair whose run loses the capture or leaves the band where the nominal slope holds is run again at half the step, down to a sixteenth of sigma, and then searched directly. Every Monte Carlo sample is searched directly from its linear prediction plus and minus 4 sigma, widened in 2 sigma steps up to five times. Sigma in ps; the points are the constrained (D) slew by the related (CLK) slew.

| class | arc | point | t0 | full | screened | screened against full | Monte Carlo (n) | interval | widened samples | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| setup rise | setup_rising rise_constraint | 5 by 5 ps | 10.283 | 0.766 | 0.765 | -0.10 % | 0.781 (200) | 0.644 to 0.977 | 0 | pass |
| setup rise | setup_rising rise_constraint | 5 by 320 ps | 22.205 | 7.890 | 7.865 | -0.31 % | 7.769 (200) | 6.411 to 9.723 | 0 | pass |
| setup rise | setup_rising rise_constraint | 320 by 5 ps | 46.537 | 7.353 | 7.322 | -0.41 % | 7.073 (200) | 5.836 to 8.852 | 0 | MISS |
| setup rise | setup_rising rise_constraint | 320 by 320 ps | 25.262 | 10.645 | 10.608 | -0.35 % | 10.052 (200) | 8.294 to 12.580 | 0 | MISS |
| setup rise | setup_rising rise_constraint | 40 by 40 ps | 13.802 | 1.630 | 1.615 | -0.92 % | 1.737 (200) | 1.433 to 2.173 | 0 | MISS |
| setup rise | setup_rising rise_constraint | 320 by 40 ps | 39.429 | 7.421 | 7.390 | -0.42 % | 8.003 (200) | 6.604 to 10.016 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 5 by 5 ps | 4.980 | 1.394 | 1.384 | -0.71 % | 1.345 (200) | 1.110 to 1.683 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 5 by 320 ps | -36.953 | 8.821 | 8.787 | -0.39 % | 9.602 (200) | 7.923 to 12.017 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 320 by 5 ps | 49.442 | 7.382 | 7.359 | -0.32 % | 7.105 (200) | 5.863 to 8.892 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 320 by 320 ps | 0.443 | 11.641 | 11.615 | -0.22 % | 12.069 (200) | 9.958 to 15.104 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 40 by 40 ps | 2.979 | 1.992 | 1.983 | -0.48 % | 2.178 (200) | 1.797 to 2.726 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 320 by 40 ps | 38.779 | 7.502 | 7.479 | -0.31 % | 6.826 (200) | 5.632 to 8.543 | 0 | MISS |
| hold rise | hold_rising rise_constraint | 5 by 5 ps | -6.667 | 0.533 | 0.533 | -0.11 % | 0.575 (200) | 0.475 to 0.720 | 0 | pass |
| hold rise | hold_rising rise_constraint | 5 by 320 ps | 7.586 | 8.462 | 8.434 | -0.33 % | 8.161 (200) | 6.734 to 10.213 | 0 | pass |
| hold rise | hold_rising rise_constraint | 320 by 5 ps | -36.748 | 7.183 | 7.169 | -0.20 % | 7.602 (200) | 6.273 to 9.514 | 0 | pass |
| hold rise | hold_rising rise_constraint | 320 by 320 ps | -15.960 | 10.914 | 10.876 | -0.35 % | 11.535 (200) | 9.518 to 14.436 | 0 | MISS |
| hold rise | hold_rising rise_constraint | 40 by 40 ps | -9.246 | 1.700 | 1.691 | -0.58 % | 1.747 (200) | 1.441 to 2.186 | 0 | pass |
| hold rise | hold_rising rise_constraint | 320 by 40 ps | -30.394 | 7.274 | 7.259 | -0.21 % | 7.327 (200) | 6.046 to 9.169 | 0 | pass |
| hold fall | hold_rising fall_constraint | 5 by 5 ps | 0.510 | 0.819 | 0.813 | -0.71 % | 0.803 (200) | 0.662 to 1.004 | 0 | pass |
| hold fall | hold_rising fall_constraint | 5 by 320 ps | 41.451 | 8.862 | 8.826 | -0.42 % | 8.433 (200) | 6.958 to 10.553 | 0 | pass |
| hold fall | hold_rising fall_constraint | 320 by 5 ps | -36.149 | 6.970 | 6.959 | -0.17 % | 6.627 (200) | 5.468 to 8.294 | 0 | MISS |
| hold fall | hold_rising fall_constraint | 320 by 320 ps | 10.821 | 11.495 | 11.433 | -0.54 % | 11.621 (200) | 9.589 to 14.543 | 0 | MISS |
| hold fall | hold_rising fall_constraint | 40 by 40 ps | 2.612 | 1.852 | 1.838 | -0.73 % | 1.816 (200) | 1.498 to 2.272 | 0 | pass |
| hold fall | hold_rising fall_constraint | 320 by 40 ps | -25.956 | 7.069 | 7.056 | -0.20 % | 7.912 (200) | 6.528 to 9.901 | 0 | pass |

### Constraint class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| setup rise | 2.143 | 200 | 3.64e-05 | 1374 | setup_rising rise_constraint 320 by 320 ps |
| setup fall | 2.573 | 200 | 3.64e-05 | 1374 | setup_rising fall_constraint 320 by 320 ps |
| hold rise | 2.459 | 200 | 3.64e-05 | 1374 | hold_rising rise_constraint 320 by 320 ps |
| hold fall | 2.477 | 200 | 3.64e-05 | 1374 | hold_rising fall_constraint 320 by 320 ps |

### Constraint runs and steps

Runs of each method at a point as it would need them on its own. Shrunk counts the pairs whose step was halved at least once, direct the pairs searched directly, recentred the direct searches that left the predicted bracket for the nominal one. The slope step is the h at which the two one-sided slopes of dF/dt agreed within 10 % (unsettled where none did, so every pair was searched directly).

| arc | point | runs full, screened, Monte Carlo | full shrunk, direct, recentred | screened shrunk, direct, recentred | slope step (ps) | kept transistors | kept parameters |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 1678, 1577, 2275 | 0, 64, 0 | 0, 56, 0 | 0.5 (unsettled) | 14 | threshold_voltage, fin_thickness, gate_length, mobility |
| setup_rising rise_constraint | 5 by 320 ps | 155, 94, 1143 | 4, 0, 0 | 4, 0, 0 | 0.5 | 8 | threshold_voltage, fin_thickness |
| setup_rising rise_constraint | 320 by 5 ps | 1666, 916, 3023 | 0, 64, 0 | 0, 32, 0 | 0.03125 (unsettled) | 16 | threshold_voltage, fin_thickness |
| setup_rising rise_constraint | 320 by 320 ps | 293, 254, 2112 | 15, 3, 0 | 10, 3, 0 | 0.125 | 15 | threshold_voltage, fin_thickness |
| setup_rising rise_constraint | 40 by 40 ps | 214, 194, 1411 | 11, 2, 0 | 8, 2, 0 | 0.0625 | 13 | threshold_voltage, fin_thickness, mobility |
| setup_rising rise_constraint | 320 by 40 ps | 1769, 951, 2948 | 0, 64, 0 | 0, 30, 0 | 0.03125 (unsettled) | 15 | threshold_voltage, fin_thickness |
| setup_rising fall_constraint | 5 by 5 ps | 1379, 1002, 1875 | 0, 64, 0 | 0, 42, 0 | 0.5 (unsettled) | 14 | threshold_voltage, mobility, fin_thickness |
| setup_rising fall_constraint | 5 by 320 ps | 266, 196, 1994 | 16, 3, 0 | 7, 3, 0 | 0.0625 | 11 | threshold_voltage, fin_thickness |
| setup_rising fall_constraint | 320 by 5 ps | 1430, 1173, 2561 | 0, 64, 0 | 0, 48, 0 | 0.5 (unsettled) | 16 | threshold_voltage, mobility, fin_thickness |
| setup_rising fall_constraint | 320 by 320 ps | 1445, 1121, 2763 | 0, 64, 0 | 0, 45, 0 | 0.03125 (unsettled) | 15 | threshold_voltage, fin_thickness, mobility |
| setup_rising fall_constraint | 40 by 40 ps | 1414, 959, 2138 | 0, 64, 0 | 0, 39, 0 | 0.5 (unsettled) | 13 | threshold_voltage, mobility, fin_thickness |
| setup_rising fall_constraint | 320 by 40 ps | 1437, 1180, 2640 | 0, 64, 0 | 0, 48, 0 | 0.5 (unsettled) | 16 | threshold_voltage, mobility, fin_thickness |
| hold_rising rise_constraint | 5 by 5 ps | 147, 154, 1529 | 4, 0, 0 | 4, 0, 0 | 0.125 | 14 | threshold_voltage, gate_length, mobility, fin_thickness |
| hold_rising rise_constraint | 5 by 320 ps | 189, 157, 1328 | 7, 1, 0 | 5, 1, 0 | 0.25 | 15 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 320 by 5 ps | 149, 141, 1246 | 4, 0, 0 | 4, 0, 0 | 0.5 | 15 | threshold_voltage, fin_thickness, gate_length |
| hold_rising rise_constraint | 320 by 320 ps | 227, 199, 1356 | 12, 2, 0 | 8, 2, 0 | 0.25 | 16 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 40 by 40 ps | 167, 157, 1139 | 8, 0, 0 | 7, 0, 0 | 0.125 | 14 | threshold_voltage, fin_thickness, gate_length |
| hold_rising rise_constraint | 320 by 40 ps | 185, 183, 1280 | 8, 1, 0 | 7, 1, 0 | 0.25 | 15 | threshold_voltage, fin_thickness, gate_length |
| hold_rising fall_constraint | 5 by 5 ps | 1100, 698, 1376 | 0, 64, 0 | 0, 36, 0 | 0.03125 (unsettled) | 12 | threshold_voltage, mobility, gate_length |
| hold_rising fall_constraint | 5 by 320 ps | 210, 170, 1561 | 10, 1, 0 | 7, 1, 0 | 0.125 | 14 | threshold_voltage, fin_thickness |
| hold_rising fall_constraint | 320 by 5 ps | 189, 191, 1244 | 10, 1, 0 | 9, 1, 0 | 0.25 | 16 | threshold_voltage, mobility, gate_length |
| hold_rising fall_constraint | 320 by 320 ps | 231, 191, 1356 | 13, 2, 0 | 9, 2, 0 | 0.25 | 15 | threshold_voltage, fin_thickness |
| hold_rising fall_constraint | 40 by 40 ps | 173, 150, 1095 | 10, 0, 0 | 9, 0, 0 | 0.125 | 12 | threshold_voltage, mobility, gate_length |
| hold_rising fall_constraint | 320 by 40 ps | 191, 187, 1262 | 10, 1, 0 | 9, 1, 0 | 0.25 | 15 | threshold_voltage, mobility, gate_length |

### The screen on both sides of the cliff

The charge screen keeps a transistor whose channel charge reaches the fraction of the reference in the t0 run or in the first trial past the cliff, where the capture is lost. The cliff is bracketed by steps from t0 that double from 0.8 ps and then bisected to 0.1 ps; the trial past it has no output edge, so its window closes as long after its related ramp starts as the t0 run's did. The screen of the t0 run alone is run beside it for this table; the library uses the two-sided one.

| arc | point | t0 (ps) | trial past the cliff (ps) | cliff runs | kept, t0 run alone | kept, both runs | kept only past the cliff | screened runs, t0 run alone | screened runs, both | screened against full, t0 run alone | screened against full, both |
|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 10.283 | 10.183 | 5 | 14 | 14 | none | 1572 | 1577 | -0.10 % | -0.10 % |
| setup_rising rise_constraint | 5 by 320 ps | 22.205 | -2.095 | 14 | 8 | 8 | none | 80 | 94 | -0.31 % | -0.31 % |
| setup_rising rise_constraint | 320 by 5 ps | 46.537 | 46.437 | 6 | 15 | 16 | NM13 | 857 | 916 | -0.44 % | -0.41 % |
| setup_rising rise_constraint | 320 by 320 ps | 25.262 | 24.812 | 6 | 15 | 15 | none | 248 | 254 | -0.35 % | -0.35 % |
| setup_rising rise_constraint | 40 by 40 ps | 13.802 | 13.302 | 5 | 12 | 13 | NM6 | 183 | 194 | -0.93 % | -0.92 % |
| setup_rising rise_constraint | 320 by 40 ps | 39.429 | 39.329 | 6 | 14 | 15 | NM13 | 890 | 951 | -0.45 % | -0.42 % |
| setup_rising fall_constraint | 5 by 5 ps | 4.980 | 4.880 | 5 | 14 | 14 | none | 997 | 1002 | -0.71 % | -0.71 % |
| setup_rising fall_constraint | 5 by 320 ps | -36.953 | -37.653 | 5 | 10 | 11 | NM15 | 187 | 196 | -0.39 % | -0.39 % |
| setup_rising fall_constraint | 320 by 5 ps | 49.442 | 49.392 | 6 | 16 | 16 | none | 1167 | 1173 | -0.32 % | -0.32 % |
| setup_rising fall_constraint | 320 by 320 ps | 0.443 | 0.343 | 5 | 15 | 15 | none | 1116 | 1121 | -0.22 % | -0.22 % |
| setup_rising fall_constraint | 40 by 40 ps | 2.979 | 2.929 | 6 | 13 | 13 | none | 953 | 959 | -0.48 % | -0.48 % |
| setup_rising fall_constraint | 320 by 40 ps | 38.779 | 38.729 | 6 | 16 | 16 | none | 1174 | 1180 | -0.31 % | -0.31 % |
| hold_rising rise_constraint | 5 by 5 ps | -6.667 | -10.067 | 10 | 11 | 14 | NM4 NM5 NM14 | 120 | 154 | -0.42 % | -0.11 % |
| hold_rising rise_constraint | 5 by 320 ps | 7.586 | 2.286 | 11 | 12 | 15 | NM4 NM5 NM14 | 134 | 157 | -0.33 % | -0.33 % |
| hold_rising rise_constraint | 320 by 5 ps | -36.748 | -46.048 | 13 | 12 | 15 | NM4 NM5 NM14 | 110 | 141 | -0.22 % | -0.20 % |
| hold_rising rise_constraint | 320 by 320 ps | -15.960 | -24.560 | 13 | 13 | 16 | NM4 NM5 NM14 | 174 | 199 | -0.36 % | -0.35 % |
| hold_rising rise_constraint | 40 by 40 ps | -9.246 | -13.046 | 11 | 11 | 14 | NM4 NM5 NM14 | 128 | 157 | -0.64 % | -0.58 % |
| hold_rising rise_constraint | 320 by 40 ps | -30.394 | -38.944 | 13 | 12 | 15 | NM4 NM5 NM14 | 152 | 183 | -0.23 % | -0.21 % |
| hold_rising fall_constraint | 5 by 5 ps | 0.510 | -2.540 | 9 | 9 | 12 | NM6 NM12 NM13 | 535 | 698 | -1.05 % | -0.71 % |
| hold_rising fall_constraint | 5 by 320 ps | 41.451 | 38.651 | 9 | 11 | 14 | NM6 NM12 NM13 | 151 | 170 | -0.42 % | -0.42 % |
| hold_rising fall_constraint | 320 by 5 ps | -36.149 | -44.799 | 13 | 12 | 16 | NM6 NM8 NM12 NM13 | 154 | 191 | -0.21 % | -0.17 % |
| hold_rising fall_constraint | 320 by 320 ps | 10.821 | 2.721 | 13 | 11 | 15 | NM6 NM12 NM13 NM14 | 162 | 191 | -0.57 % | -0.54 % |
| hold_rising fall_constraint | 40 by 40 ps | 2.612 | -0.788 | 10 | 8 | 12 | NM6 NM12 NM13 NM14 | 116 | 150 | -0.83 % | -0.73 % |
| hold_rising fall_constraint | 320 by 40 ps | -25.956 | -34.306 | 13 | 11 | 15 | NM6 NM12 NM13 NM14 | 150 | 187 | -0.24 % | -0.20 % |

### Constraint playback

The sensitivity model's linear prediction of each sample against its searched value. Beside it is the same model with its constant and its 12 coefficients of largest |C s| refitted by least squares on the same samples. The fit is made on the samples it is measured on, so it shows how far they lie from any linear model near the sensitivity model, and it is no check of the written sigma.

| arc | point | worst error (ps) | limit (ps) | RMS residual over sigma | fit's worst error (ps) | fit's limit (ps) | fit's RMS residual over sigma |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 1.731 | 2.000 | 0.552 | 1.179 | 2.000 | 0.338 |
| setup_rising rise_constraint | 5 by 320 ps | 1.111 | 2.000 | 0.031 | 1.109 | 2.000 | 0.030 |
| setup_rising rise_constraint | 320 by 5 ps | 3.016 | 2.000 | 0.139 | 2.139 | 2.000 | 0.087 |
| setup_rising rise_constraint | 320 by 320 ps | 9.273 | 2.000 | 0.196 | 6.780 | 2.000 | 0.145 |
| setup_rising rise_constraint | 40 by 40 ps | 2.675 | 2.000 | 0.287 | 1.439 | 2.000 | 0.168 |
| setup_rising rise_constraint | 320 by 40 ps | 4.801 | 2.000 | 0.137 | 3.232 | 2.000 | 0.082 |
| setup_rising fall_constraint | 5 by 5 ps | 2.570 | 2.000 | 0.629 | 2.053 | 2.000 | 0.398 |
| setup_rising fall_constraint | 5 by 320 ps | 2.205 | 2.000 | 0.049 | 2.160 | 2.000 | 0.045 |
| setup_rising fall_constraint | 320 by 5 ps | 7.117 | 2.000 | 0.218 | 3.651 | 2.000 | 0.133 |
| setup_rising fall_constraint | 320 by 320 ps | 4.313 | 2.000 | 0.085 | 2.859 | 2.000 | 0.067 |
| setup_rising fall_constraint | 40 by 40 ps | 2.772 | 2.000 | 0.327 | 2.156 | 2.000 | 0.228 |
| setup_rising fall_constraint | 320 by 40 ps | 4.601 | 2.000 | 0.181 | 2.825 | 2.000 | 0.115 |
| hold_rising rise_constraint | 5 by 5 ps | 0.165 | 2.000 | 0.059 | 0.129 | 2.000 | 0.053 |
| hold_rising rise_constraint | 5 by 320 ps | 1.702 | 2.000 | 0.041 | 1.557 | 2.000 | 0.035 |
| hold_rising rise_constraint | 320 by 5 ps | 1.366 | 2.000 | 0.046 | 0.944 | 2.000 | 0.034 |
| hold_rising rise_constraint | 320 by 320 ps | 2.352 | 2.000 | 0.045 | 2.242 | 2.000 | 0.042 |
| hold_rising rise_constraint | 40 by 40 ps | 0.191 | 2.000 | 0.030 | 0.173 | 2.000 | 0.024 |
| hold_rising rise_constraint | 320 by 40 ps | 1.518 | 2.000 | 0.050 | 1.041 | 2.000 | 0.035 |
| hold_rising fall_constraint | 5 by 5 ps | 0.256 | 2.000 | 0.066 | 0.193 | 2.000 | 0.062 |
| hold_rising fall_constraint | 5 by 320 ps | 1.637 | 2.000 | 0.058 | 1.368 | 2.053 | 0.045 |
| hold_rising fall_constraint | 320 by 5 ps | 2.009 | 2.000 | 0.060 | 1.690 | 2.000 | 0.050 |
| hold_rising fall_constraint | 320 by 320 ps | 2.606 | 2.000 | 0.039 | 2.569 | 2.000 | 0.036 |
| hold_rising fall_constraint | 40 by 40 ps | 0.165 | 2.000 | 0.025 | 0.137 | 2.000 | 0.023 |
| hold_rising fall_constraint | 320 by 40 ps | 1.921 | 2.197 | 0.051 | 1.430 | 2.000 | 0.039 |

### Where the constraint model breaks

At every compared constraint point the model gains second-order terms, with P in sigma units: t = t0 + c + sum g P + 1/2 sum H_ab P_a P_b, the second sum over the pairs of largest |C s|. A candidate fits c, g and H over those pairs by least squares on designed runs drawn from the fit seed 20261223, 2 runs for each unknown, and every other pair keeps g = C s. The diagonal candidates add H_aa = (t(+2) + t(-2) - 2 t0) / 4 for every other pair of |C s| at least 0.1 ps, from direct searches at plus and minus 2 sigma. Every search and designed run stops at 0.01 ps, and t0 is searched again at that tolerance for the differences. No term reads a Monte Carlo sample. The second-order sigma is sqrt(g'g + tr(H^2) / 2), its mean shift c + tr(H) / 2 and its skewness (3 g'Hg + tr(H^3)) / sigma^3. The mean shift is compared with the samples' nonlinear mean, the mean of t - t0 - sum C P, and the skewness with the samples' own, each with a 95 % normal interval for reading (no check uses them). Runs count every run of the candidate's searches as it would need them alone, with the searches in parentheses. This cell's record holds no constraint sigma table, because its written constraint sigma is to be the chosen model's own at every grid point, which is not built. The figures below judge the model at the compared points only.

No second-order model was built at this cell's compared points. The model is chosen on DFFHQNx1_ASAP7_75t_R, and config/grids.toml names none yet.

### Thinning the constraint sigma grid

The written sigma table (7 by 7) and the same table on every other index (5, 20, 80 and 320 ps on both axes), each interpolated bilinearly, against a direct screened run at a point no table was built on. The limit is 5 % or 0.1 ps, whichever is larger.

| arc | point | direct | 7 by 7 | error | every other index | error | limit |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 28 by 28 ps | 1.184 | not written (left out at characterisation) | | | | |
| setup_rising rise_constraint | 240 by 240 ps | 8.145 | not written (left out at characterisation) | | | | |
| setup_rising fall_constraint | 28 by 28 ps | 1.653 | not written (left out at characterisation) | | | | |
| setup_rising fall_constraint | 240 by 240 ps | 9.018 | not written (left out at characterisation) | | | | |
| hold_rising rise_constraint | 28 by 28 ps | 1.239 | not written (left out at characterisation) | | | | |
| hold_rising rise_constraint | 240 by 240 ps | 8.397 | not written (left out at characterisation) | | | | |
| hold_rising fall_constraint | 28 by 28 ps | 1.381 | not written (left out at characterisation) | | | | |
| hold_rising fall_constraint | 240 by 240 ps | 8.880 | not written (left out at characterisation) | | | | |

## Control-variate Monte Carlo

The samples of each compared point also give sigma_cv, with the full method's linear prediction L = sum C dP of each sample on its own draws as the control variate. The estimate is sigma_cv^2 = sigma_L^2 + S_t^2 - S_L^2, where sigma_L = sqrt(sum (C s)^2) is the first-order full sigma and S_t^2 and S_L^2 are the sample variances (ddof = 1) of the simulated values and of L. Its intervals come from the delta method at 95 % and at the release-wide level 0.05 / m = 3.64e-05 (m = 1374). These form a second family beside the chi-square intervals, so m is not recounted. Each method's sigma is followed by its signed difference from sigma_cv, positive where the method is higher. Sigma in ps.

For delay tables the interval is reported and does not gate yet (design review C1), and for constraint tables it is printed but becomes a gate only when the written constraint sigma is the second-order sigma at every grid point.

### Delay points

| arc | table | point | n | sigma_cv | 95 % interval | release-wide interval | first-order full | screened |
|---|---|---|---|---|---|---|---|---|
| CLK_Q | cell_rise | 5 ps 0.72 fF | 200 | 1.111 | 1.094 to 1.127 | 1.075 to 1.145 | 1.093 (-1.64 %) | 1.086 (-2.19 %) |
| CLK_Q | cell_rise | 5 ps 46.08 fF | 200 | 9.077 | 8.867 to 9.282 | 8.628 to 9.504 | 9.000 (-0.84 %) | 8.985 (-1.02 %) |
| CLK_Q | cell_rise | 320 ps 0.72 fF | 200 | 8.635 | 8.551 to 8.718 | 8.457 to 8.809 | 8.655 (+0.24 %) | 8.629 (-0.06 %) |
| CLK_Q | cell_rise | 320 ps 46.08 fF | 200 | 12.689 | 12.540 to 12.836 | 12.374 to 12.996 | 12.503 (-1.47 %) | 12.480 (-1.65 %) |
| CLK_Q | cell_rise | 40 ps 5.76 fF | 200 | 2.133 | 2.114 to 2.152 | 2.093 to 2.172 | 2.119 (-0.66 %) | 2.113 (-0.92 %) |
| CLK_Q | cell_fall | 5 ps 0.72 fF | 200 | 1.408 | 1.396 to 1.420 | 1.382 to 1.434 | 1.406 (-0.15 %) | 1.405 (-0.23 %) |
| CLK_Q | cell_fall | 5 ps 46.08 fF | 200 | 7.279 | 7.136 to 7.419 | 6.974 to 7.572 | 7.253 (-0.36 %) | 7.253 (-0.36 %) |
| CLK_Q | cell_fall | 320 ps 0.72 fF | 200 | 8.553 | 8.487 to 8.619 | 8.412 to 8.692 | 8.543 (-0.12 %) | 8.518 (-0.42 %) |
| CLK_Q | cell_fall | 320 ps 46.08 fF | 200 | 11.276 | 11.157 to 11.394 | 11.024 to 11.523 | 11.137 (-1.23 %) | 11.083 (-1.71 %) |
| CLK_Q | cell_fall | 40 ps 5.76 fF | 200 | 2.219 | 2.197 to 2.241 | 2.173 to 2.265 | 2.203 (-0.76 %) | 2.188 (-1.44 %) |
| CLK_Q | rise_transition | 5 ps 0.72 fF | 200 | 0.441 | 0.433 to 0.448 | 0.424 to 0.457 | 0.441 (+0.02 %) | 0.440 (-0.27 %) |
| CLK_Q | rise_transition | 5 ps 46.08 fF | 200 | 16.214 | 15.837 to 16.582 | 15.410 to 16.980 | 16.093 (-0.74 %) | 16.069 (-0.90 %) |
| CLK_Q | rise_transition | 320 ps 0.72 fF | 200 | 0.444 | 0.422 to 0.466 | 0.396 to 0.488 | 0.479 (+7.75 %) | 0.476 (+7.02 %) |
| CLK_Q | rise_transition | 320 ps 46.08 fF | 200 | 16.349 | 16.004 to 16.687 | 15.612 to 17.054 | 16.091 (-1.58 %) | 16.066 (-1.73 %) |
| CLK_Q | rise_transition | 40 ps 5.76 fF | 200 | 2.118 | 2.084 to 2.151 | 2.046 to 2.187 | 2.104 (-0.64 %) | 2.101 (-0.79 %) |
| CLK_Q | fall_transition | 5 ps 0.72 fF | 200 | 0.330 | 0.323 to 0.337 | 0.314 to 0.344 | 0.322 (-2.46 %) | 0.321 (-2.56 %) |
| CLK_Q | fall_transition | 5 ps 46.08 fF | 200 | 11.102 | 10.867 to 11.332 | 10.600 to 11.582 | 11.055 (-0.42 %) | 11.055 (-0.42 %) |
| CLK_Q | fall_transition | 320 ps 0.72 fF | 200 | 0.346 | 0.337 to 0.354 | 0.328 to 0.363 | 0.351 (+1.56 %) | 0.350 (+1.41 %) |
| CLK_Q | fall_transition | 320 ps 46.08 fF | 200 | 11.226 | 11.020 to 11.429 | 10.787 to 11.649 | 11.055 (-1.52 %) | 11.055 (-1.52 %) |
| CLK_Q | fall_transition | 40 ps 5.76 fF | 200 | 1.457 | 1.419 to 1.495 | 1.375 to 1.535 | 1.426 (-2.17 %) | 1.426 (-2.17 %) |
| D_Q | cell_rise | 5 ps 0.72 fF | 200 | 0.772 | 0.763 to 0.781 | 0.753 to 0.790 | 0.763 (-1.16 %) | 0.763 (-1.16 %) |
| D_Q | cell_rise | 5 ps 46.08 fF | 200 | 8.934 | 8.790 to 9.076 | 8.627 to 9.231 | 8.970 (+0.40 %) | 8.955 (+0.23 %) |
| D_Q | cell_rise | 320 ps 0.72 fF | 200 | 7.492 | 7.443 to 7.540 | 7.389 to 7.594 | 7.498 (+0.08 %) | 7.480 (-0.16 %) |
| D_Q | cell_rise | 320 ps 46.08 fF | 200 | 11.904 | 11.734 to 12.073 | 11.542 to 12.256 | 11.851 (-0.45 %) | 11.851 (-0.45 %) |
| D_Q | cell_rise | 40 ps 5.76 fF | 200 | 1.908 | 1.882 to 1.934 | 1.853 to 1.962 | 1.898 (-0.56 %) | 1.898 (-0.56 %) |
| D_Q | cell_fall | 5 ps 0.72 fF | 200 | 0.966 | 0.952 to 0.980 | 0.936 to 0.995 | 0.976 (+1.00 %) | 0.970 (+0.40 %) |
| D_Q | cell_fall | 5 ps 46.08 fF | 200 | 7.236 | 7.039 to 7.428 | 6.814 to 7.635 | 7.138 (-1.36 %) | 7.138 (-1.36 %) |
| D_Q | cell_fall | 320 ps 0.72 fF | 200 | 6.954 | 6.905 to 7.002 | 6.850 to 7.056 | 6.971 (+0.24 %) | 6.948 (-0.08 %) |
| D_Q | cell_fall | 320 ps 46.08 fF | 200 | 10.198 | 10.089 to 10.306 | 9.966 to 10.425 | 10.220 (+0.21 %) | 10.220 (+0.21 %) |
| D_Q | cell_fall | 40 ps 5.76 fF | 200 | 1.866 | 1.849 to 1.884 | 1.829 to 1.902 | 1.856 (-0.56 %) | 1.843 (-1.25 %) |
| D_Q | rise_transition | 5 ps 0.72 fF | 200 | 0.410 | 0.403 to 0.416 | 0.396 to 0.423 | 0.403 (-1.60 %) | 0.403 (-1.69 %) |
| D_Q | rise_transition | 5 ps 46.08 fF | 200 | 16.027 | 15.777 to 16.274 | 15.495 to 16.542 | 16.093 (+0.41 %) | 16.069 (+0.26 %) |
| D_Q | rise_transition | 320 ps 0.72 fF | 200 | 0.319 | 0.311 to 0.326 | 0.303 to 0.334 | 0.329 (+3.30 %) | 0.329 (+3.20 %) |
| D_Q | rise_transition | 320 ps 46.08 fF | 200 | 16.237 | 15.886 to 16.581 | 15.488 to 16.954 | 16.099 (-0.85 %) | 16.075 (-1.00 %) |
| D_Q | rise_transition | 40 ps 5.76 fF | 200 | 2.132 | 2.075 to 2.187 | 2.011 to 2.246 | 2.097 (-1.62 %) | 2.094 (-1.76 %) |
| D_Q | fall_transition | 5 ps 0.72 fF | 200 | 0.350 | 0.343 to 0.356 | 0.336 to 0.363 | 0.350 (+0.19 %) | 0.348 (-0.38 %) |
| D_Q | fall_transition | 5 ps 46.08 fF | 200 | 11.201 | 10.884 to 11.509 | 10.522 to 11.841 | 11.055 (-1.31 %) | 11.055 (-1.31 %) |
| D_Q | fall_transition | 320 ps 0.72 fF | 200 | 0.451 | 0.442 to 0.459 | 0.432 to 0.468 | 0.467 (+3.59 %) | 0.460 (+2.08 %) |
| D_Q | fall_transition | 320 ps 46.08 fF | 200 | 11.053 | 10.839 to 11.263 | 10.596 to 11.491 | 11.050 (-0.02 %) | 11.050 (-0.02 %) |
| D_Q | fall_transition | 40 ps 5.76 fF | 200 | 1.448 | 1.424 to 1.472 | 1.397 to 1.498 | 1.423 (-1.77 %) | 1.423 (-1.77 %) |

### Constraint points

The second-order sigma of a candidate is its model's own, as in the second-order tables above, and a candidate appears only at the points where the study built it. The points are the constrained (D) slew by the related (CLK) slew.

| class | arc | point | n | sigma_cv | 95 % interval | release-wide interval | first-order full | screened | second-order, chosen (none) | second-order, other candidates built |
|---|---|---|---|---|---|---|---|---|---|---|
| setup rise | setup_rising rise_constraint | 5 by 5 ps | 200 | 0.777 | 0.722 to 0.829 | 0.656 to 0.882 | 0.766 (-1.46 %) | 0.765 (-1.55 %) | not built | none |
| setup rise | setup_rising rise_constraint | 5 by 320 ps | 200 | 7.912 | 7.876 to 7.949 | 7.835 to 7.988 | 7.890 (-0.29 %) | 7.865 (-0.59 %) | not built | none |
| setup rise | setup_rising rise_constraint | 320 by 5 ps | 200 | 7.391 | 7.275 to 7.506 | 7.145 to 7.630 | 7.353 (-0.52 %) | 7.322 (-0.93 %) | not built | none |
| setup rise | setup_rising rise_constraint | 320 by 320 ps | 200 | 10.941 | 10.731 to 11.146 | 10.495 to 11.369 | 10.645 (-2.70 %) | 10.608 (-3.04 %) | not built | none |
| setup rise | setup_rising rise_constraint | 40 by 40 ps | 200 | 1.666 | 1.605 to 1.726 | 1.533 to 1.789 | 1.630 (-2.16 %) | 1.615 (-3.06 %) | not built | none |
| setup rise | setup_rising rise_constraint | 320 by 40 ps | 200 | 7.483 | 7.377 to 7.588 | 7.257 to 7.703 | 7.421 (-0.83 %) | 7.390 (-1.25 %) | not built | none |
| setup fall | setup_rising fall_constraint | 5 by 5 ps | 200 | 1.421 | 1.323 to 1.513 | 1.205 to 1.608 | 1.394 (-1.92 %) | 1.384 (-2.61 %) | not built | none |
| setup fall | setup_rising fall_constraint | 5 by 320 ps | 200 | 8.828 | 8.751 to 8.905 | 8.664 to 8.990 | 8.821 (-0.09 %) | 8.787 (-0.47 %) | not built | none |
| setup fall | setup_rising fall_constraint | 320 by 5 ps | 200 | 7.186 | 6.987 to 7.380 | 6.760 to 7.588 | 7.382 (+2.73 %) | 7.359 (+2.40 %) | not built | none |
| setup fall | setup_rising fall_constraint | 320 by 320 ps | 200 | 11.687 | 11.531 to 11.840 | 11.356 to 12.008 | 11.641 (-0.39 %) | 11.615 (-0.61 %) | not built | none |
| setup fall | setup_rising fall_constraint | 40 by 40 ps | 200 | 2.013 | 1.924 to 2.098 | 1.820 to 2.189 | 1.992 (-1.04 %) | 1.983 (-1.51 %) | not built | none |
| setup fall | setup_rising fall_constraint | 320 by 40 ps | 200 | 7.505 | 7.399 to 7.609 | 7.281 to 7.722 | 7.502 (-0.03 %) | 7.479 (-0.34 %) | not built | none |
| hold rise | hold_rising rise_constraint | 5 by 5 ps | 200 | 0.532 | 0.524 to 0.539 | 0.515 to 0.548 | 0.533 (+0.30 %) | 0.533 (+0.19 %) | not built | none |
| hold rise | hold_rising rise_constraint | 5 by 320 ps | 200 | 8.421 | 8.356 to 8.486 | 8.284 to 8.556 | 8.462 (+0.48 %) | 8.434 (+0.15 %) | not built | none |
| hold rise | hold_rising rise_constraint | 320 by 5 ps | 200 | 7.178 | 7.118 to 7.238 | 7.051 to 7.303 | 7.183 (+0.07 %) | 7.169 (-0.13 %) | not built | none |
| hold rise | hold_rising rise_constraint | 320 by 320 ps | 200 | 10.981 | 10.878 to 11.083 | 10.763 to 11.194 | 10.914 (-0.60 %) | 10.876 (-0.95 %) | not built | none |
| hold rise | hold_rising rise_constraint | 40 by 40 ps | 200 | 1.698 | 1.691 to 1.705 | 1.683 to 1.713 | 1.700 (+0.13 %) | 1.691 (-0.45 %) | not built | none |
| hold rise | hold_rising rise_constraint | 320 by 40 ps | 200 | 7.250 | 7.195 to 7.304 | 7.134 to 7.364 | 7.274 (+0.33 %) | 7.259 (+0.12 %) | not built | none |
| hold fall | hold_rising fall_constraint | 5 by 5 ps | 200 | 0.817 | 0.808 to 0.826 | 0.798 to 0.836 | 0.819 (+0.27 %) | 0.813 (-0.44 %) | not built | none |
| hold fall | hold_rising fall_constraint | 5 by 320 ps | 200 | 8.881 | 8.796 to 8.965 | 8.701 to 9.057 | 8.862 (-0.21 %) | 8.826 (-0.62 %) | not built | none |
| hold fall | hold_rising fall_constraint | 320 by 5 ps | 200 | 6.990 | 6.941 to 7.039 | 6.886 to 7.093 | 6.970 (-0.28 %) | 6.959 (-0.45 %) | not built | none |
| hold fall | hold_rising fall_constraint | 320 by 320 ps | 200 | 11.472 | 11.394 to 11.550 | 11.307 to 11.636 | 11.495 (+0.20 %) | 11.433 (-0.34 %) | not built | none |
| hold fall | hold_rising fall_constraint | 40 by 40 ps | 200 | 1.853 | 1.846 to 1.861 | 1.838 to 1.869 | 1.852 (-0.07 %) | 1.838 (-0.81 %) | not built | none |
| hold fall | hold_rising fall_constraint | 320 by 40 ps | 200 | 7.122 | 7.051 to 7.192 | 6.971 to 7.269 | 7.069 (-0.73 %) | 7.056 (-0.93 %) | not built | none |

### Class means

The mean over the points of each class of a method's signed difference from sigma_cv, with its 95 % interval from Student's t. A shared bias shows here even where no single point leaves its interval. A second-order candidate counts only at the points where it was built.

| class | method | points | mean difference | 95 % interval |
|---|---|---|---|---|
| CLK_Q clock_to_output rise | first-order full | 5 | -0.87 % | -1.80 to +0.05 % |
| CLK_Q clock_to_output rise | screened | 5 | -1.17 % | -2.17 to -0.17 % |
| CLK_Q clock_to_output fall | first-order full | 5 | -0.52 % | -1.11 to +0.06 % |
| CLK_Q clock_to_output fall | screened | 5 | -0.83 % | -1.69 to +0.02 % |
| CLK_Q transition rise | first-order full | 5 | +0.96 % | -3.81 to +5.73 % |
| CLK_Q transition rise | screened | 5 | +0.67 % | -3.79 to +5.12 % |
| CLK_Q transition fall | first-order full | 5 | -1.00 % | -3.03 to +1.02 % |
| CLK_Q transition fall | screened | 5 | -1.05 % | -3.04 to +0.93 % |
| D_Q data_to_output rise | first-order full | 5 | -0.34 % | -1.09 to +0.41 % |
| D_Q data_to_output rise | screened | 5 | -0.42 % | -1.06 to +0.22 % |
| D_Q data_to_output fall | first-order full | 5 | -0.09 % | -1.21 to +1.02 % |
| D_Q data_to_output fall | screened | 5 | -0.42 % | -1.45 to +0.62 % |
| D_Q transition rise | first-order full | 5 | -0.07 % | -2.63 to +2.48 % |
| D_Q transition rise | screened | 5 | -0.20 % | -2.76 to +2.37 % |
| D_Q transition fall | first-order full | 5 | +0.14 % | -2.47 to +2.75 % |
| D_Q transition fall | screened | 5 | -0.28 % | -2.13 to +1.57 % |
| setup rise | first-order full | 6 | -1.33 % | -2.33 to -0.32 % |
| setup rise | screened | 6 | -1.74 % | -2.86 to -0.62 % |
| setup fall | first-order full | 6 | -0.12 % | -1.77 to +1.52 % |
| setup fall | screened | 6 | -0.53 % | -2.28 to +1.23 % |
| hold rise | first-order full | 6 | +0.12 % | -0.28 to +0.52 % |
| hold rise | screened | 6 | -0.18 % | -0.65 to +0.29 % |
| hold fall | first-order full | 6 | -0.14 % | -0.52 to +0.25 % |
| hold fall | screened | 6 | -0.60 % | -0.84 to -0.36 % |

## Screening misses

A screening miss is a dropped pair holding at least 1 % of the full variance at its point. The list covers the compared points of this study.

| arc | table | point | transistor | parameter | share | screened against full |
|---|---|---|---|---|---|---|
| D_Q | cell_fall | 5 ps 0.72 fF | NM7 | fin_thickness | 1.01 % | -0.59 % |
| D_Q | cell_fall | 40 ps 5.76 fF | NM7 | fin_thickness | 1.29 % | -0.69 % |
| setup_rising | rise_constraint | 40 by 40 ps | NM8 | threshold_voltage | 1.28 % | -0.92 % |
| hold_rising | fall_constraint | 40 by 40 ps | NM0 | fin_thickness | 1.09 % | -0.73 % |

## Misses of the bounds

- constraint: setup_rising rise_constraint at 320 by 5 ps: playback error 3.016 ps over 2.000 ps
- constraint: setup_rising rise_constraint at 320 by 320 ps: playback error 9.273 ps over 2.000 ps
- constraint: setup_rising rise_constraint at 40 by 40 ps: playback error 2.675 ps over 2.000 ps
- constraint: setup_rising rise_constraint at 320 by 40 ps: playback error 4.801 ps over 2.000 ps
- constraint: setup_rising fall_constraint at 5 by 5 ps: playback error 2.570 ps over 2.000 ps
- constraint: setup_rising fall_constraint at 5 by 320 ps: playback error 2.205 ps over 2.000 ps
- constraint: setup_rising fall_constraint at 320 by 5 ps: playback error 7.117 ps over 2.000 ps
- constraint: setup_rising fall_constraint at 320 by 320 ps: playback error 4.313 ps over 2.000 ps
- constraint: setup_rising fall_constraint at 40 by 40 ps: playback error 2.772 ps over 2.000 ps
- constraint: setup_rising fall_constraint at 320 by 40 ps: playback error 4.601 ps over 2.000 ps
- constraint: hold_rising rise_constraint at 320 by 320 ps: playback error 2.352 ps over 2.000 ps
- constraint: hold_rising fall_constraint at 320 by 5 ps: playback error 2.009 ps over 2.000 ps
- constraint: hold_rising fall_constraint at 320 by 320 ps: playback error 2.606 ps over 2.000 ps

![errors](study_tt_DLLx1_ASAP7_75t_R_errors.png)
