# Study of DHLx1_ASAP7_75t_R at TT

Made by `evalsigma study --corner tt --cell DHLx1_ASAP7_75t_R` at commit 258a142. This invocation took 145 s of wall time on 8 workers (8 cores on the machine) and simulated no run; every run was read from the point store of earlier invocations, so the time is not that of the study's runs. The file is written by evalsigma/report.py.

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
| cell_rise | 5 ps 0.72 fF | 1.162 | 1.153 | -0.74 % | 1.112 (200) | 0.917 to 1.391 | pass |
| cell_rise | 5 ps 46.08 fF | 9.008 | 8.992 | -0.18 % | 9.712 (200) | 8.014 to 12.154 | pass |
| cell_rise | 320 ps 0.72 fF | 8.999 | 8.959 | -0.44 % | 9.086 (200) | 7.497 to 11.370 | pass |
| cell_rise | 320 ps 46.08 fF | 12.682 | 12.600 | -0.64 % | 13.201 (200) | 10.893 to 16.521 | pass |
| cell_rise | 40 ps 5.76 fF | 2.163 | 2.150 | -0.61 % | 2.119 (200) | 1.748 to 2.651 | pass |
| cell_fall | 5 ps 0.72 fF | 1.226 | 1.225 | -0.05 % | 1.236 (200) | 1.020 to 1.547 | pass |
| cell_fall | 5 ps 46.08 fF | 7.219 | 7.219 | -0.00 % | 7.507 (200) | 6.194 to 9.394 | pass |
| cell_fall | 320 ps 0.72 fF | 9.151 | 9.110 | -0.45 % | 9.222 (200) | 7.609 to 11.541 | pass |
| cell_fall | 320 ps 46.08 fF | 11.648 | 11.602 | -0.39 % | 12.001 (200) | 9.902 to 15.019 | pass |
| cell_fall | 40 ps 5.76 fF | 2.116 | 2.115 | -0.02 % | 2.002 (200) | 1.652 to 2.505 | pass |
| rise_transition | 5 ps 0.72 fF | 0.406 | 0.406 | -0.12 % | 0.424 (200) | 0.350 to 0.530 | pass |
| rise_transition | 5 ps 46.08 fF | 16.092 | 16.067 | -0.15 % | 17.355 (200) | 14.320 to 21.719 | pass |
| rise_transition | 320 ps 0.72 fF | 0.411 | 0.411 | -0.13 % | 0.446 (200) | 0.368 to 0.558 | pass |
| rise_transition | 320 ps 46.08 fF | 16.091 | 16.067 | -0.15 % | 17.084 (200) | 14.097 to 21.380 | pass |
| rise_transition | 40 ps 5.76 fF | 2.101 | 2.098 | -0.14 % | 2.179 (200) | 1.798 to 2.727 | pass |
| fall_transition | 5 ps 0.72 fF | 0.334 | 0.334 | -0.08 % | 0.347 (200) | 0.286 to 0.434 | pass |
| fall_transition | 5 ps 46.08 fF | 11.053 | 11.053 | -0.00 % | 11.695 (200) | 9.650 to 14.635 | pass |
| fall_transition | 320 ps 0.72 fF | 0.283 | 0.283 | -0.27 % | 0.284 (200) | 0.234 to 0.355 | pass |
| fall_transition | 320 ps 46.08 fF | 11.052 | 11.052 | -0.00 % | 11.733 (200) | 9.681 to 14.683 | pass |
| fall_transition | 40 ps 5.76 fF | 1.421 | 1.421 | -0.00 % | 1.408 (200) | 1.162 to 1.762 | pass |

### Class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| clock_to_output rise | 2.814 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| clock_to_output fall | 2.558 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| transition rise | 3.699 | 200 | 3.64e-05 | 1374 | 5 ps 46.08 fF |
| transition fall | 2.501 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |

### Runs per method and screen

Each method's runs at a point as it would need them on its own. The screened count is 1 + 4 M + 2 S D: the charge run, a plus and a minus probe of each parameter and edge, and the central differences of the kept pairs. A transistor is kept when its channel charge on either edge reaches 0.1 of the largest charge of a transistor outside the output stage on that edge.

| point | full | screened | screened over full | kept (rise, fall, all) | reference (rise, fall) | kept parameters |
|---|---|---|---|---|---|---|
| 5 ps 0.72 fF | 129 | 97 | 0.752 | 6, 7, 10 | NM0 0.941 fC, NM0 1.074 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, gate_length, fin_thickness; fall_transition: threshold_voltage, mobility, gate_length, fin_thickness |
| 5 ps 46.08 fF | 129 | 97 | 0.752 | 6, 7, 10 | NM2 1.010 fC, NM0 1.122 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness, gate_length; fall_transition: threshold_voltage, mobility, fin_thickness, gate_length |
| 320 ps 0.72 fF | 129 | 105 | 0.814 | 7, 8, 11 | NM2 0.908 fC, NM0 1.094 fC | cell_rise: threshold_voltage, fin_thickness; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, fin_thickness; fall_transition: threshold_voltage, mobility, gate_length, fin_thickness |
| 320 ps 46.08 fF | 129 | 105 | 0.814 | 7, 8, 11 | NM2 0.994 fC, NM0 1.193 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, fin_thickness, mobility; fall_transition: threshold_voltage, mobility, fin_thickness, gate_length |
| 40 ps 5.76 fF | 129 | 97 | 0.752 | 6, 7, 10 | NM2 0.994 fC, NM0 1.093 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness, gate_length; fall_transition: threshold_voltage, mobility, gate_length, fin_thickness |

Kept transistors, and the share of the full variance that all four parameters of the kept transistors hold:

- 5 ps 0.72 fF: rise NM0 NM2 NM3 NM9 NM14 NM15; fall NM0 NM3 NM6 NM7 NM9 NM10 NM11; held cell_rise 99.58 %, cell_fall 99.90 %, rise_transition 99.98 %, fall_transition 99.83 %
- 5 ps 46.08 fF: rise NM0 NM2 NM3 NM9 NM14 NM15; fall NM0 NM3 NM6 NM7 NM9 NM10 NM11; held cell_rise 99.99 %, cell_fall 100.00 %, rise_transition 100.00 %, fall_transition 100.00 %
- 320 ps 0.72 fF: rise NM0 NM2 NM3 NM8 NM9 NM14 NM15; fall NM0 NM3 NM6 NM7 NM8 NM9 NM10 NM11; held cell_rise 99.97 %, cell_fall 99.99 %, rise_transition 99.98 %, fall_transition 99.47 %
- 320 ps 46.08 fF: rise NM0 NM2 NM3 NM8 NM9 NM14 NM15; fall NM0 NM3 NM6 NM7 NM8 NM9 NM10 NM11; held cell_rise 99.98 %, cell_fall 99.99 %, rise_transition 100.00 %, fall_transition 100.00 %
- 40 ps 5.76 fF: rise NM0 NM2 NM3 NM9 NM14 NM15; fall NM0 NM3 NM6 NM7 NM9 NM10 NM11; held cell_rise 99.88 %, cell_fall 99.96 %, rise_transition 100.00 %, fall_transition 100.00 %

### Forward differences

The screened sigma by one-sided differences (one run a pair at plus one sigma) beside the central one. Forward differences are used only if every sigma lies within 1 % of the central one and within 3 % of the full one.

| table | point | central | forward | forward against central | forward against full | runs (central, forward) |
|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 1.1531 | 1.1071 | -3.99 % | -4.70 % | 97, 57 |
| cell_fall | 5 ps 0.72 fF | 1.2253 | 1.1820 | -3.54 % | -3.59 % | 97, 57 |
| rise_transition | 5 ps 0.72 fF | 0.4058 | 0.3816 | -5.96 % | -6.07 % | 97, 57 |
| fall_transition | 5 ps 0.72 fF | 0.3337 | 0.3230 | -3.20 % | -3.28 % | 97, 57 |
| cell_rise | 5 ps 46.08 fF | 8.9921 | 8.5587 | -4.82 % | -4.99 % | 97, 57 |
| cell_fall | 5 ps 46.08 fF | 7.2193 | 6.8783 | -4.72 % | -4.72 % | 97, 57 |
| rise_transition | 5 ps 46.08 fF | 16.0671 | 15.3263 | -4.61 % | -4.76 % | 97, 57 |
| fall_transition | 5 ps 46.08 fF | 11.0531 | 10.5115 | -4.90 % | -4.90 % | 97, 57 |
| cell_rise | 320 ps 0.72 fF | 8.9588 | 8.8522 | -1.19 % | -1.63 % | 105, 61 |
| cell_fall | 320 ps 0.72 fF | 9.1098 | 9.0096 | -1.10 % | -1.54 % | 105, 61 |
| rise_transition | 320 ps 0.72 fF | 0.4107 | 0.3966 | -3.42 % | -3.55 % | 105, 61 |
| fall_transition | 320 ps 0.72 fF | 0.2827 | 0.2625 | -7.14 % | -7.39 % | 105, 61 |
| cell_rise | 320 ps 46.08 fF | 12.6000 | 12.2242 | -2.98 % | -3.61 % | 105, 61 |
| cell_fall | 320 ps 46.08 fF | 11.6020 | 11.3126 | -2.50 % | -2.88 % | 105, 61 |
| rise_transition | 320 ps 46.08 fF | 16.0667 | 15.3259 | -4.61 % | -4.76 % | 105, 61 |
| fall_transition | 320 ps 46.08 fF | 11.0517 | 10.5098 | -4.90 % | -4.90 % | 105, 61 |
| cell_rise | 40 ps 5.76 fF | 2.1496 | 2.0892 | -2.81 % | -3.40 % | 97, 57 |
| cell_fall | 40 ps 5.76 fF | 2.1153 | 2.0615 | -2.54 % | -2.56 % | 97, 57 |
| rise_transition | 40 ps 5.76 fF | 2.0976 | 2.0012 | -4.59 % | -4.73 % | 97, 57 |
| fall_transition | 40 ps 5.76 fF | 1.4212 | 1.3541 | -4.72 % | -4.72 % | 97, 57 |

Worst against central: 7.14 % (fall_transition at 320 ps 0.72 fF). Worst against full: 7.39 % (fall_transition at 320 ps 0.72 fF). The screened method keeps central differences.

### Playback of the sensitivity model

| table | point | worst error (ps) | limit (ps) | RMS residual over sigma |
|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 0.385 | 2.000 | 0.119 |
| cell_fall | 5 ps 0.72 fF | 0.592 | 2.000 | 0.099 |
| rise_transition | 5 ps 0.72 fF | 0.167 | 2.000 | 0.127 |
| fall_transition | 5 ps 0.72 fF | 0.210 | 2.000 | 0.121 |
| cell_rise | 5 ps 46.08 fF | 3.295 | 10.310 | 0.100 |
| cell_fall | 5 ps 46.08 fF | 5.275 | 11.136 | 0.098 |
| rise_transition | 5 ps 46.08 fF | 6.789 | 23.045 | 0.091 |
| fall_transition | 5 ps 46.08 fF | 8.533 | 18.558 | 0.100 |
| cell_rise | 320 ps 0.72 fF | 2.222 | 4.604 | 0.049 |
| cell_fall | 320 ps 0.72 fF | 2.042 | 4.651 | 0.040 |
| rise_transition | 320 ps 0.72 fF | 0.194 | 2.000 | 0.106 |
| fall_transition | 320 ps 0.72 fF | 0.417 | 2.000 | 0.317 |
| cell_rise | 320 ps 46.08 fF | 4.470 | 12.388 | 0.087 |
| cell_fall | 320 ps 46.08 fF | 5.356 | 13.360 | 0.076 |
| rise_transition | 320 ps 46.08 fF | 7.015 | 18.798 | 0.089 |
| fall_transition | 320 ps 46.08 fF | 7.505 | 18.218 | 0.096 |
| cell_rise | 40 ps 5.76 fF | 0.638 | 3.301 | 0.094 |
| cell_fall | 40 ps 5.76 fF | 0.624 | 3.467 | 0.074 |
| rise_transition | 40 ps 5.76 fF | 0.920 | 2.542 | 0.103 |
| fall_transition | 40 ps 5.76 fF | 0.609 | 2.071 | 0.095 |

## D_Q

Sigma in ps. The interval is the Monte Carlo sigma's chi-square interval at the class's Bonferroni-corrected level, and every full and screened sigma must lie inside it and within the class bound of the Monte Carlo sigma.

| table | point | full | screened | screened against full | Monte Carlo (n) | interval | verdict |
|---|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 0.756 | 0.756 | -0.00 % | 0.723 (200) | 0.597 to 0.905 | pass |
| cell_rise | 5 ps 46.08 fF | 8.966 | 8.951 | -0.17 % | 8.320 (200) | 6.865 to 10.412 | pass |
| cell_rise | 320 ps 0.72 fF | 7.497 | 7.479 | -0.23 % | 7.868 (200) | 6.492 to 9.846 | pass |
| cell_rise | 320 ps 46.08 fF | 11.849 | 11.849 | -0.00 % | 11.799 (200) | 9.736 to 14.766 | pass |
| cell_rise | 40 ps 5.76 fF | 1.894 | 1.894 | -0.00 % | 2.164 (200) | 1.785 to 2.708 | pass |
| cell_fall | 5 ps 0.72 fF | 0.974 | 0.969 | -0.59 % | 0.996 (200) | 0.822 to 1.247 | pass |
| cell_fall | 5 ps 46.08 fF | 7.137 | 7.137 | -0.00 % | 7.059 (200) | 5.824 to 8.834 | pass |
| cell_fall | 320 ps 0.72 fF | 6.968 | 6.946 | -0.32 % | 7.294 (200) | 6.019 to 9.129 | pass |
| cell_fall | 320 ps 46.08 fF | 10.217 | 10.217 | -0.00 % | 9.972 (200) | 8.228 to 12.479 | pass |
| cell_fall | 40 ps 5.76 fF | 1.855 | 1.842 | -0.69 % | 1.881 (200) | 1.552 to 2.354 | pass |
| rise_transition | 5 ps 0.72 fF | 0.407 | 0.407 | -0.11 % | 0.384 (200) | 0.317 to 0.481 | pass |
| rise_transition | 5 ps 46.08 fF | 16.092 | 16.067 | -0.15 % | 14.908 (200) | 12.301 to 18.657 | pass |
| rise_transition | 320 ps 0.72 fF | 0.335 | 0.335 | -0.10 % | 0.323 (200) | 0.267 to 0.405 | pass |
| rise_transition | 320 ps 46.08 fF | 16.098 | 16.073 | -0.15 % | 17.039 (200) | 14.059 to 21.323 | pass |
| rise_transition | 40 ps 5.76 fF | 2.095 | 2.092 | -0.14 % | 2.298 (200) | 1.896 to 2.875 | pass |
| fall_transition | 5 ps 0.72 fF | 0.355 | 0.355 | -0.02 % | 0.362 (200) | 0.299 to 0.453 | pass |
| fall_transition | 5 ps 46.08 fF | 11.052 | 11.052 | -0.00 % | 10.990 (200) | 9.068 to 13.753 | pass |
| fall_transition | 320 ps 0.72 fF | 0.479 | 0.471 | -1.53 % | 0.428 (200) | 0.353 to 0.535 | pass |
| fall_transition | 320 ps 46.08 fF | 11.048 | 11.048 | -0.00 % | 11.015 (200) | 9.088 to 13.784 | pass |
| fall_transition | 40 ps 5.76 fF | 1.421 | 1.421 | -0.00 % | 1.473 (200) | 1.216 to 1.844 | pass |

### Class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| data_to_output rise | 2.515 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| data_to_output fall | 2.126 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| transition rise | 3.632 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| transition fall | 2.348 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |

### Runs per method and screen

Each method's runs at a point as it would need them on its own. The screened count is 1 + 4 M + 2 S D: the charge run, a plus and a minus probe of each parameter and edge, and the central differences of the kept pairs. A transistor is kept when its channel charge on either edge reaches 0.1 of the largest charge of a transistor outside the output stage on that edge.

| point | full | screened | screened over full | kept (rise, fall, all) | reference (rise, fall) | kept parameters |
|---|---|---|---|---|---|---|
| 5 ps 0.72 fF | 129 | 97 | 0.752 | 6, 7, 10 | NM2 1.140 fC, NM10 1.043 fC | cell_rise: threshold_voltage, mobility, gate_length, fin_thickness; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, gate_length; fall_transition: threshold_voltage, mobility, gate_length, fin_thickness |
| 5 ps 46.08 fF | 129 | 97 | 0.752 | 6, 7, 10 | NM2 1.225 fC, NM10 1.188 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness, gate_length; fall_transition: threshold_voltage, mobility, fin_thickness, gate_length |
| 320 ps 0.72 fF | 129 | 97 | 0.752 | 8, 8, 10 | NM2 1.110 fC, NM10 1.046 fC | cell_rise: threshold_voltage, fin_thickness, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, fin_thickness, mobility; fall_transition: threshold_voltage, mobility |
| 320 ps 46.08 fF | 129 | 97 | 0.752 | 7, 8, 10 | NM2 1.297 fC, NM10 1.294 fC | cell_rise: threshold_voltage, mobility, gate_length, fin_thickness; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness, gate_length; fall_transition: threshold_voltage, mobility, fin_thickness, gate_length |
| 40 ps 5.76 fF | 129 | 97 | 0.752 | 6, 7, 10 | NM2 1.203 fC, NM10 1.151 fC | cell_rise: threshold_voltage, mobility, gate_length, fin_thickness; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, gate_length; fall_transition: threshold_voltage, mobility, gate_length, fin_thickness |

Kept transistors, and the share of the full variance that all four parameters of the kept transistors hold:

- 5 ps 0.72 fF: rise NM0 NM2 NM3 NM9 NM14 NM15; fall NM0 NM3 NM6 NM7 NM9 NM10 NM11; held cell_rise 100.00 %, cell_fall 100.00 %, rise_transition 99.99 %, fall_transition 99.97 %
- 5 ps 46.08 fF: rise NM0 NM2 NM3 NM9 NM14 NM15; fall NM0 NM3 NM6 NM7 NM9 NM10 NM11; held cell_rise 100.00 %, cell_fall 100.00 %, rise_transition 100.00 %, fall_transition 100.00 %
- 320 ps 0.72 fF: rise NM0 NM2 NM3 NM9 NM10 NM11 NM14 NM15; fall NM0 NM2 NM3 NM6 NM7 NM9 NM10 NM11; held cell_rise 100.00 %, cell_fall 100.00 %, rise_transition 99.94 %, fall_transition 99.93 %
- 320 ps 46.08 fF: rise NM0 NM2 NM3 NM9 NM11 NM14 NM15; fall NM0 NM2 NM3 NM6 NM7 NM9 NM10 NM11; held cell_rise 100.00 %, cell_fall 100.00 %, rise_transition 100.00 %, fall_transition 100.00 %
- 40 ps 5.76 fF: rise NM0 NM2 NM3 NM9 NM14 NM15; fall NM0 NM3 NM6 NM7 NM9 NM10 NM11; held cell_rise 100.00 %, cell_fall 100.00 %, rise_transition 100.00 %, fall_transition 100.00 %

### Forward differences

The screened sigma by one-sided differences (one run a pair at plus one sigma) beside the central one. Forward differences are used only if every sigma lies within 1 % of the central one and within 3 % of the full one.

| table | point | central | forward | forward against central | forward against full | runs (central, forward) |
|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 0.7564 | 0.7291 | -3.60 % | -3.60 % | 97, 57 |
| cell_fall | 5 ps 0.72 fF | 0.9688 | 0.9348 | -3.51 % | -4.08 % | 97, 57 |
| rise_transition | 5 ps 0.72 fF | 0.4065 | 0.3925 | -3.45 % | -3.56 % | 97, 57 |
| fall_transition | 5 ps 0.72 fF | 0.3554 | 0.3394 | -4.51 % | -4.53 % | 97, 57 |
| cell_rise | 5 ps 46.08 fF | 8.9508 | 8.5193 | -4.82 % | -4.99 % | 97, 57 |
| cell_fall | 5 ps 46.08 fF | 7.1367 | 6.7973 | -4.76 % | -4.76 % | 97, 57 |
| rise_transition | 5 ps 46.08 fF | 16.0671 | 15.3256 | -4.61 % | -4.76 % | 97, 57 |
| fall_transition | 5 ps 46.08 fF | 11.0522 | 10.5098 | -4.91 % | -4.91 % | 97, 57 |
| cell_rise | 320 ps 0.72 fF | 7.4790 | 7.3916 | -1.17 % | -1.40 % | 97, 57 |
| cell_fall | 320 ps 0.72 fF | 6.9458 | 6.8594 | -1.24 % | -1.56 % | 97, 57 |
| rise_transition | 320 ps 0.72 fF | 0.3348 | 0.3282 | -1.99 % | -2.09 % | 97, 57 |
| fall_transition | 320 ps 0.72 fF | 0.4714 | 0.4732 | +0.38 % | -1.15 % | 97, 57 |
| cell_rise | 320 ps 46.08 fF | 11.8487 | 11.4585 | -3.29 % | -3.29 % | 97, 57 |
| cell_fall | 320 ps 46.08 fF | 10.2166 | 9.9100 | -3.00 % | -3.00 % | 97, 57 |
| rise_transition | 320 ps 46.08 fF | 16.0729 | 15.3314 | -4.61 % | -4.76 % | 97, 57 |
| fall_transition | 320 ps 46.08 fF | 11.0477 | 10.5039 | -4.92 % | -4.92 % | 97, 57 |
| cell_rise | 40 ps 5.76 fF | 1.8939 | 1.8410 | -2.79 % | -2.79 % | 97, 57 |
| cell_fall | 40 ps 5.76 fF | 1.8422 | 1.7908 | -2.79 % | -3.46 % | 97, 57 |
| rise_transition | 40 ps 5.76 fF | 2.0923 | 1.9945 | -4.68 % | -4.81 % | 97, 57 |
| fall_transition | 40 ps 5.76 fF | 1.4214 | 1.3565 | -4.57 % | -4.57 % | 97, 57 |

Worst against central: 4.92 % (fall_transition at 320 ps 46.08 fF). Worst against full: 4.99 % (cell_rise at 5 ps 46.08 fF). The screened method keeps central differences.

### Playback of the sensitivity model

| table | point | worst error (ps) | limit (ps) | RMS residual over sigma |
|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 0.276 | 2.000 | 0.095 |
| cell_fall | 5 ps 0.72 fF | 0.341 | 2.000 | 0.098 |
| rise_transition | 5 ps 0.72 fF | 0.168 | 2.000 | 0.091 |
| fall_transition | 5 ps 0.72 fF | 0.160 | 2.000 | 0.113 |
| cell_rise | 5 ps 46.08 fF | 3.139 | 9.466 | 0.085 |
| cell_fall | 5 ps 46.08 fF | 3.277 | 8.159 | 0.087 |
| rise_transition | 5 ps 46.08 fF | 5.332 | 18.966 | 0.080 |
| fall_transition | 5 ps 46.08 fF | 5.193 | 14.540 | 0.094 |
| cell_rise | 320 ps 0.72 fF | 1.534 | 2.019 | 0.055 |
| cell_fall | 320 ps 0.72 fF | 1.790 | 2.939 | 0.073 |
| rise_transition | 320 ps 0.72 fF | 0.138 | 2.000 | 0.126 |
| fall_transition | 320 ps 0.72 fF | 0.343 | 2.000 | 0.171 |
| cell_rise | 320 ps 46.08 fF | 5.792 | 13.344 | 0.100 |
| cell_fall | 320 ps 46.08 fF | 4.063 | 10.618 | 0.091 |
| rise_transition | 320 ps 46.08 fF | 8.936 | 23.289 | 0.099 |
| fall_transition | 320 ps 46.08 fF | 6.530 | 14.358 | 0.092 |
| cell_rise | 40 ps 5.76 fF | 0.725 | 2.378 | 0.072 |
| cell_fall | 40 ps 5.76 fF | 0.401 | 2.481 | 0.075 |
| rise_transition | 40 ps 5.76 fF | 1.115 | 2.471 | 0.096 |
| fall_transition | 40 ps 5.76 fF | 0.652 | 2.505 | 0.098 |

## Transistors kept by the charge screen

The least and most of the 16 transistors kept at the compared points of each arc, and those kept at none of them. A constraint point keeps the transistors of its t0 run and of its first trial past the cliff.

| arc | kept | never kept |
|---|---|---|
| CLK_Q | 10 to 11 | NM1 NM4 NM5 NM12 NM13 |
| D_Q | 10 | NM1 NM4 NM5 NM8 NM12 NM13 |
| setup_falling rise_constraint | 9 to 15 | NM6 |
| setup_falling fall_constraint | 9 to 16 | none |
| hold_falling rise_constraint | 11 to 16 | none |
| hold_falling fall_constraint | 14 to 16 | none |

## Setup and hold

The constraint t0 is the committed NLDM value. Sensitivities come from the implicit function theorem, dt/dP = -(dF/dP) / (dF/dt), with safe steps: a pair whose run loses the capture or leaves the band where the nominal slope holds is run again at half the step, down to a sixteenth of sigma, and then searched directly. Every Monte Carlo sample is searched directly from its linear prediction plus and minus 4 sigma, widened in 2 sigma steps up to five times. Sigma in ps; the points are the constrained (D) slew by the related (CLK) slew.

| class | arc | point | t0 | full | screened | screened against full | Monte Carlo (n) | interval | widened samples | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| setup rise | setup_falling rise_constraint | 5 by 5 ps | 0.082 | 0.828 | 0.827 | -0.15 % | 0.916 (200) | 0.756 to 1.146 | 0 | pass |
| setup rise | setup_falling rise_constraint | 5 by 320 ps | -47.334 | 8.473 | 8.410 | -0.74 % | 8.608 (200) | 7.102 to 10.772 | 0 | MISS |
| setup rise | setup_falling rise_constraint | 320 by 5 ps | 40.760 | 7.099 | 7.085 | -0.20 % | 8.250 (200) | 6.807 to 10.324 | 0 | MISS |
| setup rise | setup_falling rise_constraint | 320 by 320 ps | -16.904 | 11.514 | 11.479 | -0.31 % | 12.422 (200) | 10.250 to 15.545 | 0 | MISS |
| setup rise | setup_falling rise_constraint | 40 by 40 ps | -2.819 | 1.763 | 1.751 | -0.66 % | 1.659 (200) | 1.369 to 2.076 | 0 | pass |
| setup rise | setup_falling rise_constraint | 320 by 40 ps | 29.298 | 7.215 | 7.200 | -0.21 % | 7.874 (200) | 6.497 to 9.854 | 0 | MISS |
| setup fall | setup_falling fall_constraint | 5 by 5 ps | 13.330 | 1.367 | 1.361 | -0.45 % | 1.298 (200) | 1.071 to 1.625 | 0 | pass |
| setup fall | setup_falling fall_constraint | 5 by 320 ps | 23.716 | 7.362 | 7.329 | -0.46 % | 7.521 (200) | 6.206 to 9.412 | 0 | pass |
| setup fall | setup_falling fall_constraint | 320 by 5 ps | 53.443 | 7.253 | 7.234 | -0.27 % | 7.341 (200) | 6.057 to 9.187 | 0 | MISS |
| setup fall | setup_falling fall_constraint | 320 by 320 ps | 26.184 | 10.318 | 10.258 | -0.58 % | 10.307 (200) | 8.505 to 12.899 | 0 | MISS |
| setup fall | setup_falling fall_constraint | 40 by 40 ps | 15.723 | 1.822 | 1.798 | -1.31 % | 1.721 (200) | 1.420 to 2.153 | 0 | MISS |
| setup fall | setup_falling fall_constraint | 320 by 40 ps | 45.042 | 7.305 | 7.263 | -0.58 % | 6.794 (200) | 5.606 to 8.502 | 0 | MISS |
| hold rise | hold_falling rise_constraint | 5 by 5 ps | 3.050 | 0.829 | 0.827 | -0.21 % | 0.812 (200) | 0.670 to 1.016 | 0 | pass |
| hold rise | hold_falling rise_constraint | 5 by 320 ps | 51.715 | 8.557 | 8.481 | -0.88 % | 9.090 (200) | 7.501 to 11.376 | 0 | MISS |
| hold rise | hold_falling rise_constraint | 320 by 5 ps | -32.825 | 7.434 | 7.420 | -0.19 % | 7.731 (200) | 6.379 to 9.675 | 0 | pass |
| hold rise | hold_falling rise_constraint | 320 by 320 ps | 23.553 | 11.661 | 11.583 | -0.67 % | 11.868 (200) | 9.793 to 14.852 | 0 | MISS |
| hold rise | hold_falling rise_constraint | 40 by 40 ps | 6.533 | 1.788 | 1.777 | -0.59 % | 1.585 (200) | 1.308 to 1.984 | 0 | pass |
| hold rise | hold_falling rise_constraint | 320 by 40 ps | -21.599 | 7.505 | 7.490 | -0.20 % | 7.351 (200) | 6.065 to 9.199 | 0 | pass |
| hold fall | hold_falling fall_constraint | 5 by 5 ps | -8.095 | 0.746 | 0.742 | -0.55 % | 0.703 (200) | 0.580 to 0.880 | 0 | pass |
| hold fall | hold_falling fall_constraint | 5 by 320 ps | 10.927 | 8.083 | 8.062 | -0.27 % | 7.712 (200) | 6.363 to 9.651 | 0 | MISS |
| hold fall | hold_falling fall_constraint | 320 by 5 ps | -40.872 | 6.745 | 6.731 | -0.21 % | 6.961 (200) | 5.744 to 8.712 | 0 | pass |
| hold fall | hold_falling fall_constraint | 320 by 320 ps | -15.299 | 10.299 | 10.245 | -0.52 % | 10.923 (200) | 9.013 to 13.669 | 0 | MISS |
| hold fall | hold_falling fall_constraint | 40 by 40 ps | -10.236 | 1.753 | 1.742 | -0.63 % | 1.819 (200) | 1.501 to 2.277 | 0 | pass |
| hold fall | hold_falling fall_constraint | 320 by 40 ps | -33.376 | 6.825 | 6.810 | -0.22 % | 6.880 (200) | 5.676 to 8.609 | 0 | MISS |

### Constraint class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| setup rise | 2.648 | 200 | 3.64e-05 | 1374 | setup_falling rise_constraint 320 by 320 ps |
| setup fall | 2.197 | 200 | 3.64e-05 | 1374 | setup_falling fall_constraint 320 by 320 ps |
| hold rise | 2.530 | 200 | 3.64e-05 | 1374 | hold_falling rise_constraint 320 by 320 ps |
| hold fall | 2.328 | 200 | 3.64e-05 | 1374 | hold_falling fall_constraint 320 by 320 ps |

### Constraint runs and steps

Runs of each method at a point as it would need them on its own. Shrunk counts the pairs whose step was halved at least once, direct the pairs searched directly, recentred the direct searches that left the predicted bracket for the nominal one. The slope step is the h at which the two one-sided slopes of dF/dt agreed within 10 % (unsettled where none did, so every pair was searched directly).

| arc | point | runs full, screened, Monte Carlo | full shrunk, direct, recentred | screened shrunk, direct, recentred | slope step (ps) | kept transistors | kept parameters |
|---|---|---|---|---|---|---|---|
| setup_falling rise_constraint | 5 by 5 ps | 157, 125, 1193 | 6, 0, 0 | 6, 0, 0 | 0.125 | 9 | threshold_voltage, mobility, gate_length, fin_thickness |
| setup_falling rise_constraint | 5 by 320 ps | 216, 160, 1418 | 9, 2, 0 | 7, 2, 0 | 0.125 | 10 | threshold_voltage, fin_thickness |
| setup_falling rise_constraint | 320 by 5 ps | 211, 211, 1725 | 12, 1, 0 | 11, 1, 0 | 0.125 | 15 | threshold_voltage, fin_thickness, mobility |
| setup_falling rise_constraint | 320 by 320 ps | 420, 442, 2199 | 22, 5, 4 | 16, 5, 4 | 0.0625 | 14 | threshold_voltage, fin_thickness, mobility |
| setup_falling rise_constraint | 40 by 40 ps | 218, 184, 1230 | 11, 2, 0 | 9, 2, 0 | 0.0625 | 10 | threshold_voltage, mobility, fin_thickness |
| setup_falling rise_constraint | 320 by 40 ps | 274, 276, 1763 | 16, 3, 0 | 13, 3, 0 | 0.0625 | 14 | threshold_voltage, fin_thickness, mobility |
| setup_falling fall_constraint | 5 by 5 ps | 1430, 1106, 2160 | 0, 64, 0 | 0, 45, 0 | 0.5 (unsettled) | 15 | threshold_voltage, mobility, fin_thickness |
| setup_falling fall_constraint | 5 by 320 ps | 155, 94, 1312 | 4, 0, 0 | 4, 0, 0 | 0.5 | 9 | threshold_voltage, fin_thickness |
| setup_falling fall_constraint | 320 by 5 ps | 1439, 1182, 2738 | 0, 64, 0 | 0, 48, 0 | 0.5 (unsettled) | 16 | threshold_voltage, mobility, gate_length |
| setup_falling fall_constraint | 320 by 320 ps | 1351, 770, 2389 | 0, 64, 0 | 0, 32, 0 | 0.5 (unsettled) | 16 | threshold_voltage, mobility |
| setup_falling fall_constraint | 40 by 40 ps | 1330, 967, 2015 | 0, 64, 0 | 0, 42, 0 | 0.5 (unsettled) | 14 | threshold_voltage, mobility, gate_length |
| setup_falling fall_constraint | 320 by 40 ps | 1435, 782, 2762 | 0, 64, 0 | 0, 30, 0 | 0.5 (unsettled) | 15 | threshold_voltage, mobility |
| hold_falling rise_constraint | 5 by 5 ps | 171, 172, 1081 | 7, 0, 0 | 7, 0, 0 | 0.0625 | 12 | threshold_voltage, mobility, gate_length, fin_thickness |
| hold_falling rise_constraint | 5 by 320 ps | 350, 296, 1873 | 21, 6, 0 | 10, 4, 0 | 0.03125 | 14 | threshold_voltage, fin_thickness |
| hold_falling rise_constraint | 320 by 5 ps | 184, 188, 1279 | 8, 1, 0 | 7, 1, 0 | 0.25 | 16 | threshold_voltage, fin_thickness, mobility |
| hold_falling rise_constraint | 320 by 320 ps | 231, 187, 1434 | 14, 2, 0 | 9, 2, 0 | 0.25 | 14 | threshold_voltage, fin_thickness |
| hold_falling rise_constraint | 40 by 40 ps | 167, 137, 1020 | 8, 0, 0 | 7, 0, 0 | 0.125 | 11 | threshold_voltage, mobility, fin_thickness |
| hold_falling rise_constraint | 320 by 40 ps | 187, 184, 1272 | 9, 1, 0 | 8, 1, 0 | 0.25 | 15 | threshold_voltage, fin_thickness, mobility |
| hold_falling fall_constraint | 5 by 5 ps | 151, 134, 1546 | 4, 0, 0 | 4, 0, 0 | 0.125 | 14 | threshold_voltage, mobility, gate_length |
| hold_falling fall_constraint | 5 by 320 ps | 193, 190, 1329 | 10, 1, 0 | 9, 1, 0 | 0.25 | 15 | threshold_voltage, fin_thickness, mobility |
| hold_falling fall_constraint | 320 by 5 ps | 153, 149, 1272 | 5, 0, 0 | 5, 0, 0 | 0.5 | 16 | threshold_voltage, mobility, gate_length |
| hold_falling fall_constraint | 320 by 320 ps | 231, 201, 1380 | 14, 2, 0 | 9, 2, 0 | 0.25 | 16 | threshold_voltage, mobility |
| hold_falling fall_constraint | 40 by 40 ps | 153, 136, 1178 | 4, 0, 0 | 4, 0, 0 | 0.25 | 14 | threshold_voltage, mobility, gate_length |
| hold_falling fall_constraint | 320 by 40 ps | 159, 149, 1246 | 7, 0, 0 | 7, 0, 0 | 0.5 | 15 | threshold_voltage, mobility, gate_length |

### The screen on both sides of the cliff

The charge screen keeps a transistor whose channel charge reaches the fraction of the reference in the t0 run or in the first trial past the cliff, where the capture is lost. The cliff is bracketed by steps from t0 that double from 0.8 ps and then bisected to 0.1 ps; the trial past it has no output edge, so its window closes as long after its related ramp starts as the t0 run's did. The screen of the t0 run alone is run beside it for this table; the library uses the two-sided one.

| arc | point | t0 (ps) | trial past the cliff (ps) | cliff runs | kept, t0 run alone | kept, both runs | kept only past the cliff | screened runs, t0 run alone | screened runs, both | screened against full, t0 run alone | screened against full, both |
|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_falling rise_constraint | 5 by 5 ps | 0.082 | -0.918 | 7 | 8 | 9 | NM12 | 110 | 125 | -0.22 % | -0.15 % |
| setup_falling rise_constraint | 5 by 320 ps | -47.334 | -50.134 | 9 | 10 | 10 | none | 151 | 160 | -0.74 % | -0.74 % |
| setup_falling rise_constraint | 320 by 5 ps | 40.760 | 39.360 | 7 | 12 | 15 | NM7 NM12 NM13 | 184 | 211 | -0.24 % | -0.20 % |
| setup_falling rise_constraint | 320 by 320 ps | -16.904 | -17.254 | 6 | 12 | 14 | NM12 NM13 | 420 | 442 | -0.32 % | -0.31 % |
| setup_falling rise_constraint | 40 by 40 ps | -2.819 | -3.919 | 7 | 8 | 10 | NM7 NM12 | 165 | 184 | -0.69 % | -0.66 % |
| setup_falling rise_constraint | 320 by 40 ps | 29.298 | 28.048 | 7 | 11 | 14 | NM7 NM12 NM13 | 245 | 276 | -0.24 % | -0.21 % |
| setup_falling fall_constraint | 5 by 5 ps | 13.330 | 13.230 | 5 | 15 | 15 | none | 1101 | 1106 | -0.45 % | -0.45 % |
| setup_falling fall_constraint | 5 by 320 ps | 23.716 | -3.684 | 16 | 8 | 9 | NM2 | 74 | 94 | -0.46 % | -0.46 % |
| setup_falling fall_constraint | 320 by 5 ps | 53.443 | 53.393 | 6 | 16 | 16 | none | 1176 | 1182 | -0.27 % | -0.27 % |
| setup_falling fall_constraint | 320 by 320 ps | 26.184 | 26.134 | 6 | 16 | 16 | none | 764 | 770 | -0.58 % | -0.58 % |
| setup_falling fall_constraint | 40 by 40 ps | 15.723 | 15.623 | 5 | 14 | 14 | none | 962 | 967 | -1.31 % | -1.31 % |
| setup_falling fall_constraint | 320 by 40 ps | 45.042 | 44.992 | 6 | 15 | 15 | none | 776 | 782 | -0.58 % | -0.58 % |
| hold_falling rise_constraint | 5 by 5 ps | 3.050 | 1.150 | 8 | 9 | 12 | NM4 NM5 NM14 | 140 | 172 | -0.30 % | -0.21 % |
| hold_falling rise_constraint | 5 by 320 ps | 51.715 | 50.115 | 7 | 11 | 14 | NM4 NM5 NM14 | 275 | 296 | -0.88 % | -0.88 % |
| hold_falling rise_constraint | 320 by 5 ps | -32.825 | -38.575 | 11 | 13 | 16 | NM4 NM5 NM14 | 159 | 188 | -0.21 % | -0.19 % |
| hold_falling rise_constraint | 320 by 320 ps | 23.553 | 17.553 | 11 | 11 | 14 | NM4 NM5 NM14 | 164 | 187 | -0.68 % | -0.67 % |
| hold_falling rise_constraint | 40 by 40 ps | 6.533 | 4.233 | 9 | 8 | 11 | NM4 NM5 NM14 | 110 | 137 | -0.62 % | -0.59 % |
| hold_falling rise_constraint | 320 by 40 ps | -21.599 | -27.299 | 10 | 11 | 15 | NM0 NM4 NM5 NM14 | 150 | 184 | -0.21 % | -0.20 % |
| hold_falling fall_constraint | 5 by 5 ps | -8.095 | -12.595 | 10 | 11 | 14 | NM6 NM12 NM13 | 106 | 134 | -0.93 % | -0.55 % |
| hold_falling fall_constraint | 5 by 320 ps | 10.927 | 4.527 | 10 | 12 | 15 | NM6 NM12 NM13 | 162 | 190 | -0.29 % | -0.27 % |
| hold_falling fall_constraint | 320 by 5 ps | -40.872 | -52.022 | 13 | 11 | 16 | NM0 NM6 NM12 NM13 NM14 | 106 | 149 | -0.25 % | -0.21 % |
| hold_falling fall_constraint | 320 by 320 ps | -15.299 | -24.899 | 13 | 13 | 16 | NM6 NM12 NM13 | 174 | 201 | -0.55 % | -0.52 % |
| hold_falling fall_constraint | 40 by 40 ps | -10.236 | -15.036 | 10 | 11 | 14 | NM6 NM12 NM13 | 108 | 136 | -0.74 % | -0.63 % |
| hold_falling fall_constraint | 320 by 40 ps | -33.376 | -43.676 | 13 | 12 | 15 | NM6 NM12 NM13 | 118 | 149 | -0.26 % | -0.22 % |

### Constraint playback

The sensitivity model's linear prediction of each sample against its searched value. Beside it is the same model with its constant and its 12 coefficients of largest |C s| refitted by least squares on the same samples. The fit is made on the samples it is measured on, so it shows how far they lie from any linear model near the sensitivity model, and it is no check of the written sigma.

| arc | point | worst error (ps) | limit (ps) | RMS residual over sigma | fit's worst error (ps) | fit's limit (ps) | fit's RMS residual over sigma |
|---|---|---|---|---|---|---|---|
| setup_falling rise_constraint | 5 by 5 ps | 1.216 | 2.000 | 0.201 | 0.964 | 2.000 | 0.169 |
| setup_falling rise_constraint | 5 by 320 ps | 2.400 | 2.000 | 0.061 | 2.025 | 2.000 | 0.052 |
| setup_falling rise_constraint | 320 by 5 ps | 5.851 | 2.641 | 0.135 | 3.431 | 2.641 | 0.084 |
| setup_falling rise_constraint | 320 by 320 ps | 7.331 | 2.000 | 0.121 | 6.447 | 2.000 | 0.104 |
| setup_falling rise_constraint | 40 by 40 ps | 1.184 | 2.000 | 0.093 | 0.881 | 2.000 | 0.074 |
| setup_falling rise_constraint | 320 by 40 ps | 4.763 | 2.000 | 0.149 | 3.001 | 2.000 | 0.084 |
| setup_falling fall_constraint | 5 by 5 ps | 1.880 | 2.000 | 0.311 | 1.043 | 2.000 | 0.210 |
| setup_falling fall_constraint | 5 by 320 ps | 1.129 | 2.000 | 0.042 | 1.154 | 2.000 | 0.038 |
| setup_falling fall_constraint | 320 by 5 ps | 3.858 | 2.000 | 0.142 | 2.343 | 2.355 | 0.088 |
| setup_falling fall_constraint | 320 by 320 ps | 7.419 | 2.000 | 0.206 | 4.811 | 2.000 | 0.127 |
| setup_falling fall_constraint | 40 by 40 ps | 2.150 | 2.000 | 0.448 | 1.099 | 2.000 | 0.247 |
| setup_falling fall_constraint | 320 by 40 ps | 7.081 | 2.000 | 0.176 | 5.041 | 2.000 | 0.113 |
| hold_falling rise_constraint | 5 by 5 ps | 0.340 | 2.000 | 0.084 | 0.247 | 2.000 | 0.070 |
| hold_falling rise_constraint | 5 by 320 ps | 2.469 | 2.000 | 0.067 | 1.853 | 2.000 | 0.050 |
| hold_falling rise_constraint | 320 by 5 ps | 1.267 | 2.000 | 0.037 | 1.235 | 2.558 | 0.029 |
| hold_falling rise_constraint | 320 by 320 ps | 3.026 | 2.000 | 0.049 | 2.450 | 2.000 | 0.044 |
| hold_falling rise_constraint | 40 by 40 ps | 0.253 | 2.000 | 0.026 | 0.263 | 2.000 | 0.024 |
| hold_falling rise_constraint | 320 by 40 ps | 1.891 | 2.010 | 0.039 | 1.443 | 2.010 | 0.029 |
| hold_falling fall_constraint | 5 by 5 ps | 0.218 | 2.000 | 0.072 | 0.180 | 2.000 | 0.061 |
| hold_falling fall_constraint | 5 by 320 ps | 2.756 | 2.000 | 0.070 | 2.486 | 2.000 | 0.061 |
| hold_falling fall_constraint | 320 by 5 ps | 1.862 | 2.000 | 0.074 | 1.567 | 2.000 | 0.055 |
| hold_falling fall_constraint | 320 by 320 ps | 2.760 | 2.000 | 0.063 | 2.903 | 2.000 | 0.060 |
| hold_falling fall_constraint | 40 by 40 ps | 0.201 | 2.000 | 0.030 | 0.182 | 2.000 | 0.027 |
| hold_falling fall_constraint | 320 by 40 ps | 2.664 | 2.638 | 0.067 | 2.265 | 2.638 | 0.055 |

### Where the constraint model breaks

At every compared constraint point the model gains second-order terms, with P in sigma units: t = t0 + c + sum g P + 1/2 sum H_ab P_a P_b, the second sum over the pairs of largest |C s|. A candidate fits c, g and H over those pairs by least squares on designed runs drawn from the fit seed 20261223, 2 runs for each unknown, and every other pair keeps g = C s. The diagonal candidates add H_aa = (t(+2) + t(-2) - 2 t0) / 4 for every other pair of |C s| at least 0.1 ps, from direct searches at plus and minus 2 sigma. Every search and designed run stops at 0.01 ps, and t0 is searched again at that tolerance for the differences. No term reads a Monte Carlo sample. The second-order sigma is sqrt(g'g + tr(H^2) / 2), its mean shift c + tr(H) / 2 and its skewness (3 g'Hg + tr(H^3)) / sigma^3. The mean shift is compared with the samples' nonlinear mean, the mean of t - t0 - sum C P, and the skewness with the samples' own, each with a 95 % normal interval for reading (no check uses them). Runs count every run of the candidate's searches as it would need them alone, with the searches in parentheses. This cell's record holds no constraint sigma table, because its written constraint sigma is to be the chosen model's own at every grid point, which is not built. The figures below judge the model at the compared points only.

No second-order model was built at this cell's compared points. The model is chosen on DFFHQNx1_ASAP7_75t_R, and config/grids.toml names none yet.

### Thinning the constraint sigma grid

The written sigma table (7 by 7) and the same table on every other index (5, 20, 80 and 320 ps on both axes), each interpolated bilinearly, against a direct screened run at a point no table was built on. The limit is 5 % or 0.1 ps, whichever is larger.

| arc | point | direct | 7 by 7 | error | every other index | error | limit |
|---|---|---|---|---|---|---|---|
| setup_falling rise_constraint | 28 by 28 ps | 1.378 | not written (left out at characterisation) | | | | |
| setup_falling rise_constraint | 240 by 240 ps | 8.812 | not written (left out at characterisation) | | | | |
| setup_falling fall_constraint | 28 by 28 ps | 1.533 | not written (left out at characterisation) | | | | |
| setup_falling fall_constraint | 240 by 240 ps | 7.892 | not written (left out at characterisation) | | | | |
| hold_falling rise_constraint | 28 by 28 ps | 1.362 | not written (left out at characterisation) | | | | |
| hold_falling rise_constraint | 240 by 240 ps | 8.943 | not written (left out at characterisation) | | | | |
| hold_falling fall_constraint | 28 by 28 ps | 1.315 | not written (left out at characterisation) | | | | |
| hold_falling fall_constraint | 240 by 240 ps | 7.961 | not written (left out at characterisation) | | | | |

## Control-variate Monte Carlo

The samples of each compared point also give sigma_cv, with the full method's linear prediction L = sum C dP of each sample on its own draws as the control variate. The estimate is sigma_cv^2 = sigma_L^2 + S_t^2 - S_L^2, where sigma_L = sqrt(sum (C s)^2) is the first-order full sigma and S_t^2 and S_L^2 are the sample variances (ddof = 1) of the simulated values and of L. Its intervals come from the delta method at 95 % and at the release-wide level 0.05 / m = 3.64e-05 (m = 1374). These form a second family beside the chi-square intervals, so m is not recounted. Each method's sigma is followed by its signed difference from sigma_cv, positive where the method is higher. Sigma in ps.

For delay tables the interval is reported and does not gate yet (design review C1), and for constraint tables it is printed but becomes a gate only when the written constraint sigma is the second-order sigma at every grid point.

### Delay points

| arc | table | point | n | sigma_cv | 95 % interval | release-wide interval | first-order full | screened |
|---|---|---|---|---|---|---|---|---|
| CLK_Q | cell_rise | 5 ps 0.72 fF | 200 | 1.160 | 1.147 to 1.173 | 1.132 to 1.188 | 1.162 (+0.14 %) | 1.153 (-0.61 %) |
| CLK_Q | cell_rise | 5 ps 46.08 fF | 200 | 9.212 | 9.000 to 9.419 | 8.759 to 9.644 | 9.008 (-2.21 %) | 8.992 (-2.39 %) |
| CLK_Q | cell_rise | 320 ps 0.72 fF | 200 | 9.020 | 8.966 to 9.075 | 8.905 to 9.135 | 8.999 (-0.24 %) | 8.959 (-0.68 %) |
| CLK_Q | cell_rise | 320 ps 46.08 fF | 200 | 12.755 | 12.621 to 12.888 | 12.470 to 13.033 | 12.682 (-0.58 %) | 12.600 (-1.22 %) |
| CLK_Q | cell_rise | 40 ps 5.76 fF | 200 | 2.185 | 2.155 to 2.216 | 2.120 to 2.249 | 2.163 (-1.03 %) | 2.150 (-1.63 %) |
| CLK_Q | cell_fall | 5 ps 0.72 fF | 200 | 1.239 | 1.224 to 1.255 | 1.206 to 1.272 | 1.226 (-1.09 %) | 1.225 (-1.14 %) |
| CLK_Q | cell_fall | 5 ps 46.08 fF | 200 | 7.328 | 7.095 to 7.553 | 6.828 to 7.795 | 7.219 (-1.48 %) | 7.219 (-1.48 %) |
| CLK_Q | cell_fall | 320 ps 0.72 fF | 200 | 9.155 | 9.106 to 9.204 | 9.052 to 9.258 | 9.151 (-0.05 %) | 9.110 (-0.50 %) |
| CLK_Q | cell_fall | 320 ps 46.08 fF | 200 | 11.829 | 11.689 to 11.968 | 11.531 to 12.120 | 11.648 (-1.53 %) | 11.602 (-1.92 %) |
| CLK_Q | cell_fall | 40 ps 5.76 fF | 200 | 2.111 | 2.095 to 2.128 | 2.076 to 2.146 | 2.116 (+0.21 %) | 2.115 (+0.19 %) |
| CLK_Q | rise_transition | 5 ps 0.72 fF | 200 | 0.408 | 0.400 to 0.416 | 0.392 to 0.425 | 0.406 (-0.50 %) | 0.406 (-0.62 %) |
| CLK_Q | rise_transition | 5 ps 46.08 fF | 200 | 16.417 | 16.056 to 16.771 | 15.646 to 17.153 | 16.092 (-1.98 %) | 16.067 (-2.13 %) |
| CLK_Q | rise_transition | 320 ps 0.72 fF | 200 | 0.407 | 0.397 to 0.417 | 0.385 to 0.428 | 0.411 (+0.95 %) | 0.411 (+0.82 %) |
| CLK_Q | rise_transition | 320 ps 46.08 fF | 200 | 16.208 | 15.890 to 16.521 | 15.529 to 16.860 | 16.091 (-0.72 %) | 16.067 (-0.87 %) |
| CLK_Q | rise_transition | 40 ps 5.76 fF | 200 | 2.138 | 2.077 to 2.197 | 2.007 to 2.261 | 2.101 (-1.74 %) | 2.098 (-1.88 %) |
| CLK_Q | fall_transition | 5 ps 0.72 fF | 200 | 0.332 | 0.321 to 0.342 | 0.309 to 0.353 | 0.334 (+0.70 %) | 0.334 (+0.61 %) |
| CLK_Q | fall_transition | 5 ps 46.08 fF | 200 | 11.262 | 10.870 to 11.641 | 10.419 to 12.046 | 11.053 (-1.86 %) | 11.053 (-1.86 %) |
| CLK_Q | fall_transition | 320 ps 0.72 fF | 200 | 0.278 | 0.265 to 0.291 | 0.249 to 0.304 | 0.283 (+1.95 %) | 0.283 (+1.68 %) |
| CLK_Q | fall_transition | 320 ps 46.08 fF | 200 | 11.381 | 11.083 to 11.671 | 10.743 to 11.984 | 11.052 (-2.89 %) | 11.052 (-2.89 %) |
| CLK_Q | fall_transition | 40 ps 5.76 fF | 200 | 1.409 | 1.384 to 1.434 | 1.356 to 1.461 | 1.421 (+0.86 %) | 1.421 (+0.86 %) |
| D_Q | cell_rise | 5 ps 0.72 fF | 200 | 0.757 | 0.747 to 0.766 | 0.736 to 0.776 | 0.756 (-0.03 %) | 0.756 (-0.03 %) |
| D_Q | cell_rise | 5 ps 46.08 fF | 200 | 8.901 | 8.758 to 9.041 | 8.598 to 9.193 | 8.966 (+0.74 %) | 8.951 (+0.56 %) |
| D_Q | cell_rise | 320 ps 0.72 fF | 200 | 7.477 | 7.410 to 7.543 | 7.335 to 7.615 | 7.497 (+0.27 %) | 7.479 (+0.03 %) |
| D_Q | cell_rise | 320 ps 46.08 fF | 200 | 12.041 | 11.848 to 12.230 | 11.631 to 12.437 | 11.849 (-1.59 %) | 11.849 (-1.59 %) |
| D_Q | cell_rise | 40 ps 5.76 fF | 200 | 1.911 | 1.875 to 1.947 | 1.833 to 1.985 | 1.894 (-0.89 %) | 1.894 (-0.89 %) |
| D_Q | cell_fall | 5 ps 0.72 fF | 200 | 0.985 | 0.971 to 0.998 | 0.956 to 1.012 | 0.974 (-1.03 %) | 0.969 (-1.61 %) |
| D_Q | cell_fall | 5 ps 46.08 fF | 200 | 7.100 | 6.956 to 7.241 | 6.793 to 7.394 | 7.137 (+0.52 %) | 7.137 (+0.52 %) |
| D_Q | cell_fall | 320 ps 0.72 fF | 200 | 7.023 | 6.934 to 7.112 | 6.833 to 7.208 | 6.968 (-0.78 %) | 6.946 (-1.10 %) |
| D_Q | cell_fall | 320 ps 46.08 fF | 200 | 10.130 | 9.994 to 10.263 | 9.843 to 10.409 | 10.217 (+0.86 %) | 10.217 (+0.86 %) |
| D_Q | cell_fall | 40 ps 5.76 fF | 200 | 1.852 | 1.835 to 1.869 | 1.816 to 1.887 | 1.855 (+0.16 %) | 1.842 (-0.53 %) |
| D_Q | rise_transition | 5 ps 0.72 fF | 200 | 0.406 | 0.399 to 0.413 | 0.391 to 0.421 | 0.407 (+0.17 %) | 0.407 (+0.07 %) |
| D_Q | rise_transition | 5 ps 46.08 fF | 200 | 15.964 | 15.718 to 16.206 | 15.441 to 16.470 | 16.092 (+0.80 %) | 16.067 (+0.65 %) |
| D_Q | rise_transition | 320 ps 0.72 fF | 200 | 0.311 | 0.304 to 0.319 | 0.295 to 0.327 | 0.335 (+7.64 %) | 0.335 (+7.53 %) |
| D_Q | rise_transition | 320 ps 46.08 fF | 200 | 16.750 | 16.296 to 17.192 | 15.778 to 17.668 | 16.098 (-3.89 %) | 16.073 (-4.04 %) |
| D_Q | rise_transition | 40 ps 5.76 fF | 200 | 2.094 | 2.035 to 2.152 | 1.968 to 2.213 | 2.095 (+0.05 %) | 2.092 (-0.09 %) |
| D_Q | fall_transition | 5 ps 0.72 fF | 200 | 0.352 | 0.345 to 0.359 | 0.337 to 0.367 | 0.355 (+0.86 %) | 0.355 (+0.85 %) |
| D_Q | fall_transition | 5 ps 46.08 fF | 200 | 10.975 | 10.726 to 11.219 | 10.442 to 11.484 | 11.052 (+0.70 %) | 11.052 (+0.70 %) |
| D_Q | fall_transition | 320 ps 0.72 fF | 200 | 0.439 | 0.422 to 0.455 | 0.403 to 0.472 | 0.479 (+9.00 %) | 0.471 (+7.33 %) |
| D_Q | fall_transition | 320 ps 46.08 fF | 200 | 11.027 | 10.758 to 11.290 | 10.452 to 11.573 | 11.048 (+0.19 %) | 11.048 (+0.19 %) |
| D_Q | fall_transition | 40 ps 5.76 fF | 200 | 1.416 | 1.385 to 1.447 | 1.350 to 1.479 | 1.421 (+0.36 %) | 1.421 (+0.36 %) |

### Constraint points

The second-order sigma of a candidate is its model's own, as in the second-order tables above, and a candidate appears only at the points where the study built it. The points are the constrained (D) slew by the related (CLK) slew.

| class | arc | point | n | sigma_cv | 95 % interval | release-wide interval | first-order full | screened | second-order, chosen (none) | second-order, other candidates built |
|---|---|---|---|---|---|---|---|---|---|---|
| setup rise | setup_falling rise_constraint | 5 by 5 ps | 200 | 0.905 | 0.866 to 0.942 | 0.820 to 0.982 | 0.828 (-8.47 %) | 0.827 (-8.61 %) | not built | none |
| setup rise | setup_falling rise_constraint | 5 by 320 ps | 200 | 8.499 | 8.390 to 8.605 | 8.269 to 8.722 | 8.473 (-0.30 %) | 8.410 (-1.04 %) | not built | none |
| setup rise | setup_falling rise_constraint | 320 by 5 ps | 200 | 7.229 | 7.039 to 7.413 | 6.824 to 7.612 | 7.099 (-1.80 %) | 7.085 (-1.99 %) | not built | none |
| setup rise | setup_falling rise_constraint | 320 by 320 ps | 200 | 11.612 | 11.374 to 11.846 | 11.104 to 12.099 | 11.514 (-0.84 %) | 11.479 (-1.15 %) | not built | none |
| setup rise | setup_falling rise_constraint | 40 by 40 ps | 200 | 1.766 | 1.745 to 1.786 | 1.722 to 1.809 | 1.763 (-0.16 %) | 1.751 (-0.82 %) | not built | none |
| setup rise | setup_falling rise_constraint | 320 by 40 ps | 200 | 7.257 | 7.084 to 7.427 | 6.887 to 7.610 | 7.215 (-0.58 %) | 7.200 (-0.79 %) | not built | none |
| setup fall | setup_falling fall_constraint | 5 by 5 ps | 200 | 1.283 | 1.226 to 1.338 | 1.160 to 1.395 | 1.367 (+6.53 %) | 1.361 (+6.04 %) | not built | none |
| setup fall | setup_falling fall_constraint | 5 by 320 ps | 200 | 7.478 | 7.436 to 7.520 | 7.390 to 7.566 | 7.362 (-1.55 %) | 7.329 (-2.00 %) | not built | none |
| setup fall | setup_falling fall_constraint | 320 by 5 ps | 200 | 6.970 | 6.825 to 7.112 | 6.662 to 7.266 | 7.253 (+4.05 %) | 7.234 (+3.78 %) | not built | none |
| setup fall | setup_falling fall_constraint | 320 by 320 ps | 200 | 10.238 | 10.021 to 10.450 | 9.776 to 10.680 | 10.318 (+0.78 %) | 10.258 (+0.20 %) | not built | none |
| setup fall | setup_falling fall_constraint | 40 by 40 ps | 200 | 1.762 | 1.682 to 1.839 | 1.589 to 1.920 | 1.822 (+3.39 %) | 1.798 (+2.04 %) | not built | none |
| setup fall | setup_falling fall_constraint | 320 by 40 ps | 200 | 7.259 | 7.042 to 7.470 | 6.794 to 7.696 | 7.305 (+0.63 %) | 7.263 (+0.05 %) | not built | none |
| hold rise | hold_falling rise_constraint | 5 by 5 ps | 200 | 0.852 | 0.837 to 0.866 | 0.821 to 0.882 | 0.829 (-2.74 %) | 0.827 (-2.94 %) | not built | none |
| hold rise | hold_falling rise_constraint | 5 by 320 ps | 200 | 8.551 | 8.461 to 8.640 | 8.361 to 8.738 | 8.557 (+0.07 %) | 8.481 (-0.82 %) | not built | none |
| hold rise | hold_falling rise_constraint | 320 by 5 ps | 200 | 7.425 | 7.378 to 7.472 | 7.326 to 7.523 | 7.434 (+0.12 %) | 7.420 (-0.07 %) | not built | none |
| hold rise | hold_falling rise_constraint | 320 by 320 ps | 200 | 11.752 | 11.671 to 11.833 | 11.580 to 11.922 | 11.661 (-0.77 %) | 11.583 (-1.44 %) | not built | none |
| hold rise | hold_falling rise_constraint | 40 by 40 ps | 200 | 1.793 | 1.786 to 1.799 | 1.779 to 1.807 | 1.788 (-0.27 %) | 1.777 (-0.86 %) | not built | none |
| hold rise | hold_falling rise_constraint | 320 by 40 ps | 200 | 7.548 | 7.490 to 7.606 | 7.425 to 7.669 | 7.505 (-0.57 %) | 7.490 (-0.77 %) | not built | none |
| hold fall | hold_falling fall_constraint | 5 by 5 ps | 200 | 0.747 | 0.739 to 0.756 | 0.729 to 0.765 | 0.746 (-0.11 %) | 0.742 (-0.66 %) | not built | none |
| hold fall | hold_falling fall_constraint | 5 by 320 ps | 200 | 8.088 | 8.030 to 8.144 | 7.966 to 8.207 | 8.083 (-0.05 %) | 8.062 (-0.32 %) | not built | none |
| hold fall | hold_falling fall_constraint | 320 by 5 ps | 200 | 6.737 | 6.663 to 6.810 | 6.580 to 6.890 | 6.745 (+0.12 %) | 6.731 (-0.09 %) | not built | none |
| hold fall | hold_falling fall_constraint | 320 by 320 ps | 200 | 10.326 | 10.219 to 10.433 | 10.098 to 10.549 | 10.299 (-0.26 %) | 10.245 (-0.79 %) | not built | none |
| hold fall | hold_falling fall_constraint | 40 by 40 ps | 200 | 1.748 | 1.740 to 1.756 | 1.730 to 1.765 | 1.753 (+0.30 %) | 1.742 (-0.33 %) | not built | none |
| hold fall | hold_falling fall_constraint | 320 by 40 ps | 200 | 6.854 | 6.759 to 6.948 | 6.652 to 7.051 | 6.825 (-0.43 %) | 6.810 (-0.65 %) | not built | none |

### Class means

The mean over the points of each class of a method's signed difference from sigma_cv, with its 95 % interval from Student's t. A shared bias shows here even where no single point leaves its interval. A second-order candidate counts only at the points where it was built.

| class | method | points | mean difference | 95 % interval |
|---|---|---|---|---|
| CLK_Q clock_to_output rise | first-order full | 5 | -0.78 % | -1.91 to +0.34 % |
| CLK_Q clock_to_output rise | screened | 5 | -1.31 % | -2.22 to -0.39 % |
| CLK_Q clock_to_output fall | first-order full | 5 | -0.79 % | -1.80 to +0.23 % |
| CLK_Q clock_to_output fall | screened | 5 | -0.97 % | -2.00 to +0.06 % |
| CLK_Q transition rise | first-order full | 5 | -0.80 % | -2.25 to +0.65 % |
| CLK_Q transition rise | screened | 5 | -0.94 % | -2.39 to +0.52 % |
| CLK_Q transition fall | first-order full | 5 | -0.25 % | -2.77 to +2.27 % |
| CLK_Q transition fall | screened | 5 | -0.32 % | -2.74 to +2.10 % |
| D_Q data_to_output rise | first-order full | 5 | -0.30 % | -1.46 to +0.86 % |
| D_Q data_to_output rise | screened | 5 | -0.38 % | -1.44 to +0.68 % |
| D_Q data_to_output fall | first-order full | 5 | -0.05 % | -1.07 to +0.96 % |
| D_Q data_to_output fall | screened | 5 | -0.37 % | -1.68 to +0.93 % |
| D_Q transition rise | first-order full | 5 | +0.95 % | -4.23 to +6.13 % |
| D_Q transition rise | screened | 5 | +0.82 % | -4.38 to +6.02 % |
| D_Q transition fall | first-order full | 5 | +2.22 % | -2.49 to +6.94 % |
| D_Q transition fall | screened | 5 | +1.89 % | -1.91 to +5.68 % |
| setup rise | first-order full | 6 | -2.02 % | -5.39 to +1.34 % |
| setup rise | screened | 6 | -2.40 % | -5.62 to +0.83 % |
| setup fall | first-order full | 6 | +2.31 % | -0.74 to +5.35 % |
| setup fall | screened | 6 | +1.68 % | -1.36 to +4.73 % |
| hold rise | first-order full | 6 | -0.69 % | -1.81 to +0.42 % |
| hold rise | screened | 6 | -1.15 % | -2.18 to -0.12 % |
| hold fall | first-order full | 6 | -0.07 % | -0.35 to +0.20 % |
| hold fall | screened | 6 | -0.47 % | -0.75 to -0.20 % |

## Screening misses

A screening miss is a dropped pair holding at least 1 % of the full variance at its point. The list covers the compared points of this study.

| arc | table | point | transistor | parameter | share | screened against full |
|---|---|---|---|---|---|---|
| CLK_Q | cell_rise | 320 ps 46.08 fF | NM0 | fin_thickness | 1.09 % | -0.64 % |
| D_Q | cell_fall | 5 ps 0.72 fF | NM7 | fin_thickness | 1.01 % | -0.59 % |
| D_Q | cell_fall | 40 ps 5.76 fF | NM7 | fin_thickness | 1.29 % | -0.69 % |
| setup_falling | fall_constraint | 40 by 40 ps | NM0 | threshold_voltage | 1.36 % | -1.31 % |

## Misses of the bounds

- constraint: setup_falling rise_constraint at 5 by 320 ps: playback error 2.400 ps over 2.000 ps
- constraint: setup_falling rise_constraint at 320 by 5 ps: playback error 5.851 ps over 2.641 ps
- constraint: setup_falling rise_constraint at 320 by 320 ps: playback error 7.331 ps over 2.000 ps
- constraint: setup_falling rise_constraint at 320 by 40 ps: playback error 4.763 ps over 2.000 ps
- constraint: setup_falling fall_constraint at 320 by 5 ps: playback error 3.858 ps over 2.000 ps
- constraint: setup_falling fall_constraint at 320 by 320 ps: playback error 7.419 ps over 2.000 ps
- constraint: setup_falling fall_constraint at 40 by 40 ps: playback error 2.150 ps over 2.000 ps
- constraint: setup_falling fall_constraint at 320 by 40 ps: playback error 7.081 ps over 2.000 ps
- constraint: hold_falling rise_constraint at 5 by 320 ps: playback error 2.469 ps over 2.000 ps
- constraint: hold_falling rise_constraint at 320 by 320 ps: playback error 3.026 ps over 2.000 ps
- constraint: hold_falling fall_constraint at 5 by 320 ps: playback error 2.756 ps over 2.000 ps
- constraint: hold_falling fall_constraint at 320 by 320 ps: playback error 2.760 ps over 2.000 ps
- constraint: hold_falling fall_constraint at 320 by 40 ps: playback error 2.664 ps over 2.638 ps

![errors](study_tt_DHLx1_ASAP7_75t_R_errors.png)
