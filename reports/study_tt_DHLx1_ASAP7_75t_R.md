# Study of DHLx1_ASAP7_75t_R at TT

Made by `evalsigma study --corner tt --cell DHLx1_ASAP7_75t_R` at commit 3994bba. This invocation took 1423 s of wall time on 8 workers (8 cores on the machine) and simulated 11493 runs; every other run was read from the point store of earlier invocations, so the time is not that of the study's runs. The file is written by evalsigma/report.py.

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
| setup rise | setup_falling rise_constraint | 5 by 5 ps | 0.082 | 0.828 | 0.827 | -0.15 % | 0.916 (200) | 0.756 to 1.146 | 0 | MISS |
| setup rise | setup_falling rise_constraint | 5 by 320 ps | -47.334 | 8.473 | 8.410 | -0.74 % | 8.608 (200) | 7.102 to 10.772 | 0 | pass |
| setup rise | setup_falling rise_constraint | 320 by 5 ps | 40.760 | 7.099 | 7.085 | -0.20 % | 8.250 (200) | 6.807 to 10.324 | 0 | MISS |
| setup rise | setup_falling rise_constraint | 320 by 320 ps | -16.904 | 11.514 | 11.479 | -0.31 % | 12.422 (200) | 10.250 to 15.545 | 0 | MISS |
| setup rise | setup_falling rise_constraint | 40 by 40 ps | -2.819 | 1.763 | 1.751 | -0.66 % | 1.659 (200) | 1.369 to 2.076 | 0 | pass |
| setup rise | setup_falling rise_constraint | 320 by 40 ps | 29.298 | 7.215 | 7.200 | -0.21 % | 7.874 (200) | 6.497 to 9.854 | 0 | MISS |
| setup fall | setup_falling fall_constraint | 5 by 5 ps | 13.330 | 1.367 | 1.361 | -0.45 % | 1.298 (200) | 1.071 to 1.625 | 0 | MISS |
| setup fall | setup_falling fall_constraint | 5 by 320 ps | 23.716 | 7.362 | 7.329 | -0.46 % | 7.521 (200) | 6.206 to 9.412 | 0 | MISS |
| setup fall | setup_falling fall_constraint | 320 by 5 ps | 53.443 | 7.253 | 7.234 | -0.27 % | 7.341 (200) | 6.057 to 9.187 | 0 | MISS |
| setup fall | setup_falling fall_constraint | 320 by 320 ps | 26.184 | 10.318 | 10.258 | -0.58 % | 10.307 (200) | 8.505 to 12.899 | 0 | MISS |
| setup fall | setup_falling fall_constraint | 40 by 40 ps | 15.723 | 1.822 | 1.798 | -1.31 % | 1.721 (200) | 1.420 to 2.153 | 0 | MISS |
| setup fall | setup_falling fall_constraint | 320 by 40 ps | 45.042 | 7.305 | 7.263 | -0.58 % | 6.794 (200) | 5.606 to 8.502 | 0 | MISS |
| hold rise | hold_falling rise_constraint | 5 by 5 ps | 2.952 | 0.833 | 0.831 | -0.22 % | 0.812 (200) | 0.670 to 1.016 | 0 | MISS |
| hold rise | hold_falling rise_constraint | 5 by 320 ps | 51.760 | 8.561 | 8.485 | -0.89 % | 9.092 (200) | 7.502 to 11.378 | 0 | pass |
| hold rise | hold_falling rise_constraint | 320 by 5 ps | -33.095 | 7.437 | 7.423 | -0.19 % | 7.740 (200) | 6.386 to 9.686 | 0 | pass |
| hold rise | hold_falling rise_constraint | 320 by 320 ps | 23.418 | 11.672 | 11.639 | -0.28 % | 11.872 (200) | 9.796 to 14.857 | 0 | pass |
| hold rise | hold_falling rise_constraint | 40 by 40 ps | 6.436 | 1.796 | 1.785 | -0.60 % | 1.587 (200) | 1.309 to 1.986 | 0 | pass |
| hold rise | hold_falling rise_constraint | 320 by 40 ps | -21.845 | 7.512 | 7.497 | -0.20 % | 7.352 (200) | 6.066 to 9.200 | 0 | pass |
| hold fall | hold_falling fall_constraint | 5 by 5 ps | -8.125 | 0.745 | 0.742 | -0.51 % | 0.699 (200) | 0.577 to 0.875 | 0 | pass |
| hold fall | hold_falling fall_constraint | 5 by 320 ps | 10.806 | 8.071 | 8.050 | -0.27 % | 7.711 (200) | 6.363 to 9.651 | 0 | pass |
| hold fall | hold_falling fall_constraint | 320 by 5 ps | -40.872 | 6.745 | 6.731 | -0.21 % | 6.962 (200) | 5.745 to 8.713 | 0 | pass |
| hold fall | hold_falling fall_constraint | 320 by 320 ps | -15.400 | 10.284 | 10.230 | -0.52 % | 10.918 (200) | 9.008 to 13.663 | 0 | pass |
| hold fall | hold_falling fall_constraint | 40 by 40 ps | -10.285 | 1.747 | 1.735 | -0.64 % | 1.814 (200) | 1.497 to 2.270 | 0 | pass |
| hold fall | hold_falling fall_constraint | 320 by 40 ps | -33.394 | 6.823 | 6.808 | -0.22 % | 6.884 (200) | 5.680 to 8.615 | 0 | pass |

### Constraint class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| setup rise | 2.648 | 200 | 3.64e-05 | 1374 | setup_falling rise_constraint 320 by 320 ps |
| setup fall | 2.197 | 200 | 3.64e-05 | 1374 | setup_falling fall_constraint 320 by 320 ps |
| hold rise | 2.531 | 200 | 3.64e-05 | 1374 | hold_falling rise_constraint 320 by 320 ps |
| hold fall | 2.327 | 200 | 3.64e-05 | 1374 | hold_falling fall_constraint 320 by 320 ps |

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
| hold_falling rise_constraint | 5 by 5 ps | 155, 140, 1105 | 6, 0, 0 | 6, 0, 0 | 0.125 | 11 | threshold_voltage, mobility, gate_length, fin_thickness |
| hold_falling rise_constraint | 5 by 320 ps | 270, 228, 1851 | 16, 3, 0 | 8, 3, 0 | 0.0625 | 14 | threshold_voltage, fin_thickness |
| hold_falling rise_constraint | 320 by 5 ps | 183, 187, 1268 | 8, 1, 0 | 7, 1, 0 | 0.25 | 16 | threshold_voltage, fin_thickness, mobility |
| hold_falling rise_constraint | 320 by 320 ps | 266, 259, 1456 | 18, 2, 0 | 15, 2, 0 | 0.125 | 14 | threshold_voltage, fin_thickness, mobility |
| hold_falling rise_constraint | 40 by 40 ps | 167, 137, 1072 | 8, 0, 0 | 7, 0, 0 | 0.125 | 11 | threshold_voltage, mobility, fin_thickness |
| hold_falling rise_constraint | 320 by 40 ps | 187, 178, 1266 | 9, 1, 0 | 8, 1, 0 | 0.25 | 14 | threshold_voltage, fin_thickness, mobility |
| hold_falling fall_constraint | 5 by 5 ps | 151, 140, 1583 | 4, 0, 0 | 4, 0, 0 | 0.125 | 15 | threshold_voltage, mobility, gate_length |
| hold_falling fall_constraint | 5 by 320 ps | 193, 192, 1324 | 10, 1, 0 | 9, 1, 0 | 0.25 | 15 | threshold_voltage, mobility, fin_thickness |
| hold_falling fall_constraint | 320 by 5 ps | 153, 148, 1271 | 5, 0, 0 | 5, 0, 0 | 0.5 | 16 | threshold_voltage, mobility, gate_length |
| hold_falling fall_constraint | 320 by 320 ps | 175, 147, 1378 | 10, 0, 0 | 9, 0, 0 | 0.5 | 16 | threshold_voltage, mobility |
| hold_falling fall_constraint | 40 by 40 ps | 153, 136, 1261 | 4, 0, 0 | 4, 0, 0 | 0.25 | 14 | threshold_voltage, mobility, gate_length |
| hold_falling fall_constraint | 320 by 40 ps | 159, 149, 1244 | 7, 0, 0 | 7, 0, 0 | 0.5 | 15 | threshold_voltage, mobility, gate_length |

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
| hold_falling rise_constraint | 5 by 5 ps | 2.952 | 0.852 | 8 | 8 | 11 | NM4 NM5 NM14 | 108 | 140 | -0.31 % | -0.22 % |
| hold_falling rise_constraint | 5 by 320 ps | 51.760 | 50.060 | 9 | 11 | 14 | NM4 NM5 NM14 | 207 | 228 | -0.89 % | -0.89 % |
| hold_falling rise_constraint | 320 by 5 ps | -33.095 | -39.395 | 11 | 13 | 16 | NM4 NM5 NM14 | 158 | 187 | -0.21 % | -0.19 % |
| hold_falling rise_constraint | 320 by 320 ps | 23.418 | 17.118 | 10 | 11 | 14 | NM4 NM5 NM14 | 229 | 259 | -0.29 % | -0.28 % |
| hold_falling rise_constraint | 40 by 40 ps | 6.436 | 3.886 | 9 | 8 | 11 | NM4 NM5 NM14 | 110 | 137 | -0.63 % | -0.60 % |
| hold_falling rise_constraint | 320 by 40 ps | -21.845 | -28.145 | 10 | 10 | 14 | NM0 NM4 NM5 NM14 | 144 | 178 | -0.21 % | -0.20 % |
| hold_falling fall_constraint | 5 by 5 ps | -8.125 | -13.325 | 10 | 10 | 15 | NM0 NM6 NM12 NM13 NM14 | 100 | 140 | -0.92 % | -0.51 % |
| hold_falling fall_constraint | 5 by 320 ps | 10.806 | 3.606 | 12 | 12 | 15 | NM6 NM12 NM13 | 162 | 192 | -0.28 % | -0.27 % |
| hold_falling fall_constraint | 320 by 5 ps | -40.872 | -53.472 | 12 | 11 | 16 | NM0 NM6 NM12 NM13 NM14 | 106 | 148 | -0.25 % | -0.21 % |
| hold_falling fall_constraint | 320 by 320 ps | -15.400 | -26.200 | 13 | 13 | 16 | NM6 NM12 NM13 | 122 | 147 | -0.54 % | -0.52 % |
| hold_falling fall_constraint | 40 by 40 ps | -10.285 | -15.785 | 10 | 10 | 14 | NM6 NM12 NM13 NM14 | 102 | 136 | -0.74 % | -0.64 % |
| hold_falling fall_constraint | 320 by 40 ps | -33.394 | -45.044 | 13 | 11 | 15 | NM6 NM12 NM13 NM14 | 112 | 149 | -0.26 % | -0.22 % |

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
| hold_falling rise_constraint | 5 by 5 ps | 0.326 | 2.000 | 0.083 | 0.254 | 2.000 | 0.072 |
| hold_falling rise_constraint | 5 by 320 ps | 2.454 | 2.000 | 0.066 | 1.841 | 2.000 | 0.050 |
| hold_falling rise_constraint | 320 by 5 ps | 1.286 | 2.000 | 0.037 | 1.232 | 2.572 | 0.029 |
| hold_falling rise_constraint | 320 by 320 ps | 2.938 | 2.000 | 0.049 | 2.422 | 2.000 | 0.044 |
| hold_falling rise_constraint | 40 by 40 ps | 0.245 | 2.000 | 0.027 | 0.273 | 2.000 | 0.025 |
| hold_falling rise_constraint | 320 by 40 ps | 1.906 | 2.026 | 0.040 | 1.455 | 2.026 | 0.029 |
| hold_falling fall_constraint | 5 by 5 ps | 0.218 | 2.000 | 0.070 | 0.177 | 2.000 | 0.058 |
| hold_falling fall_constraint | 5 by 320 ps | 2.689 | 2.000 | 0.068 | 2.479 | 2.000 | 0.060 |
| hold_falling fall_constraint | 320 by 5 ps | 1.863 | 2.000 | 0.075 | 1.563 | 2.000 | 0.056 |
| hold_falling fall_constraint | 320 by 320 ps | 2.844 | 2.000 | 0.062 | 2.894 | 2.000 | 0.059 |
| hold_falling fall_constraint | 40 by 40 ps | 0.206 | 2.000 | 0.033 | 0.200 | 2.000 | 0.026 |
| hold_falling fall_constraint | 320 by 40 ps | 2.688 | 2.641 | 0.068 | 2.272 | 2.641 | 0.055 |

### Where the constraint model breaks

At every compared constraint point the model gains second-order terms, with P in sigma units: t = t0 + sum C P + 1/2 sum H_ab P_a P_b over a chosen set of pairs. H_aa = (t(+2) + t(-2) - 2 t0) / 4 comes from direct searches at plus and minus 2 sigma of pair a, and H_ab = (t(+2, +2) - t(+2, 0) - t(0, +2) + t0) / 4 from one more search with both pairs at plus 2 sigma. Those searches start from the second-order prediction and stop at 0.01 ps, and t0 is searched again at that tolerance for the differences. The fitted surface is a least-squares quadratic on designed runs of its own seed. No term reads a Monte Carlo sample. The second-order sigma is sqrt(sum (C s)^2 + tr(H^2) / 2), its mean shift tr(H) / 2 and its skewness (3 g'Hg + tr(H^3)) / sigma^3 with g = C s. The mean shift is compared with the samples' nonlinear mean, the mean of t - t0 - sum C P, and the skewness with the samples' own, each with a 95 % normal interval for reading (no check uses them). Runs count every run of the candidate's searches as it would need them alone, with the searches in parentheses. This cell's record holds no constraint sigma table, because its written constraint sigma is to be the chosen model's own at every grid point, which is not built. The figures below judge the model at the compared points only.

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

The rule: the cheapest candidate that plays back within the limit at every compared point wins, as long as it costs fewer runs than the Monte Carlo at that point. Candidates that pass at every scored point, cheapest first: none. The rule picks no candidate from what was built; config/grids.toml names fitted8.

#### The chosen model (fitted8) at every compared point

| arc | point | linear worst error (ps) | worst error (ps) | limit (ps) | RMS residual over sigma | sigma (against first order) | mean shift (ps) | skewness | runs (searches) | samples' nonlinear mean (ps) | samples' skewness | Monte Carlo runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_falling rise_constraint | 5 by 5 ps | 1.216 | 0.676 pass | 2.000 | 0.157 | 0.917 (+10.74 %) | +0.026 | +0.040 | 601 (91) | +0.043 (+0.018 to +0.068) | +0.253 (-0.084 to +0.590) | 1193 |
| setup_falling rise_constraint | 5 by 320 ps | 2.400 | 0.246 pass | 2.000 | 0.011 | 8.491 (+0.21 %) | -0.282 | -0.056 | 640 (91) | -0.257 (-0.320 to -0.193) | -0.085 (-0.422 to +0.252) | 1418 |
| setup_falling rise_constraint | 320 by 5 ps | 5.851 | 4.599 MISS | 2.641 | 0.110 | 7.101 (+0.04 %) | +0.269 | +0.089 | 719 (91) | +0.554 (+0.420 to +0.688) | +0.034 (-0.303 to +0.371) | 1725 |
| setup_falling rise_constraint | 320 by 320 ps | 7.331 | 7.016 MISS | 2.000 | 0.118 | 11.535 (+0.18 %) | -0.187 | -0.021 | 757 (91) | +0.531 (+0.335 to +0.726) | -0.252 (-0.589 to +0.085) | 2199 |
| setup_falling rise_constraint | 40 by 40 ps | 1.184 | 1.190 pass | 2.000 | 0.090 | 1.772 (+0.51 %) | -0.016 | -0.006 | 557 (91) | +0.026 (+0.005 to +0.047) | +0.009 (-0.327 to +0.346) | 1230 |
| setup_falling rise_constraint | 320 by 40 ps | 4.763 | 3.903 MISS | 2.000 | 0.113 | 7.255 (+0.55 %) | +0.323 | +0.088 | 734 (91) | +0.661 (+0.526 to +0.795) | -0.091 (-0.428 to +0.246) | 1763 |
| setup_falling fall_constraint | 5 by 5 ps | 1.880 | 0.911 pass | 2.000 | 0.222 | 1.173 (-14.14 %) | +0.314 | +0.391 | 921 (91) | +0.217 (+0.169 to +0.264) | +0.419 (+0.082 to +0.756) | 2160 |
| setup_falling fall_constraint | 5 by 320 ps | 1.129 | 0.834 pass | 2.000 | 0.023 | 7.540 (+2.41 %) | -0.035 | -0.019 | 489 (91) | +0.069 (+0.025 to +0.112) | +0.183 (-0.154 to +0.520) | 1312 |
| setup_falling fall_constraint | 320 by 5 ps | 3.858 | 1.308 pass | 2.252 | 0.067 | 7.091 (-2.24 %) | +0.611 | +0.050 | 1090 (91) | +0.623 (+0.506 to +0.739) | +0.235 (-0.102 to +0.572) | 2738 |
| setup_falling fall_constraint | 320 by 320 ps | 7.419 | 5.325 MISS | 2.000 | 0.114 | 10.297 (-0.20 %) | +1.258 | +0.006 | 1073 (91) | +1.622 (+1.432 to +1.813) | +0.147 (-0.190 to +0.484) | 2389 |
| setup_falling fall_constraint | 40 by 40 ps | 2.150 | 1.208 pass | 2.000 | 0.213 | 1.776 (-2.54 %) | +0.511 | +0.118 | 837 (91) | +0.605 (+0.538 to +0.671) | +0.133 (-0.204 to +0.470) | 2015 |
| setup_falling fall_constraint | 320 by 40 ps | 7.081 | 2.369 MISS | 2.000 | 0.089 | 7.180 (-1.72 %) | +0.597 | +0.082 | 1052 (91) | +0.710 (+0.576 to +0.844) | +0.148 (-0.189 to +0.485) | 2762 |
| hold_falling rise_constraint | 5 by 5 ps | 0.326 | 0.139 pass | 2.000 | 0.041 | 0.862 (+3.57 %) | +0.027 | +0.223 | 519 (91) | +0.025 (+0.017 to +0.034) | +0.373 (+0.036 to +0.710) | 1105 |
| hold_falling rise_constraint | 5 by 320 ps | 2.454 | 0.402 pass | 2.520 | 0.010 | 8.569 (+0.09 %) | +0.333 | +0.060 | 717 (91) | +0.375 (+0.310 to +0.441) | +0.010 (-0.327 to +0.347) | 1851 |
| hold_falling rise_constraint | 320 by 5 ps | 1.286 | 0.390 pass | 2.000 | 0.009 | 7.456 (+0.26 %) | -0.164 | -0.035 | 561 (91) | -0.164 (-0.197 to -0.131) | -0.145 (-0.482 to +0.192) | 1268 |
| hold_falling rise_constraint | 320 by 320 ps | 2.938 | 1.006 pass | 2.000 | 0.017 | 11.697 (+0.21 %) | +0.258 | +0.025 | 627 (91) | +0.227 (+0.153 to +0.302) | +0.134 (-0.203 to +0.471) | 1456 |
| hold_falling rise_constraint | 40 by 40 ps | 0.245 | 0.181 pass | 2.000 | 0.019 | 1.801 (+0.28 %) | -0.016 | +0.030 | 516 (91) | -0.012 (-0.018 to -0.006) | +0.237 (-0.100 to +0.574) | 1072 |
| hold_falling rise_constraint | 320 by 40 ps | 1.906 | 0.172 pass | 2.000 | 0.009 | 7.545 (+0.44 %) | -0.205 | -0.039 | 577 (91) | -0.183 (-0.215 to -0.151) | -0.233 (-0.570 to +0.104) | 1266 |
| hold_falling fall_constraint | 5 by 5 ps | 0.218 | 0.117 pass | 2.000 | 0.029 | 0.753 (+0.95 %) | -0.029 | -0.139 | 457 (91) | -0.026 (-0.032 to -0.021) | +0.007 (-0.330 to +0.344) | 1583 |
| hold_falling fall_constraint | 5 by 320 ps | 2.689 | 0.471 pass | 2.000 | 0.013 | 8.113 (+0.51 %) | +0.202 | +0.038 | 620 (91) | +0.211 (+0.144 to +0.277) | +0.040 (-0.297 to +0.377) | 1324 |
| hold_falling fall_constraint | 320 by 5 ps | 1.863 | 0.315 pass | 2.253 | 0.011 | 6.765 (+0.29 %) | -0.260 | -0.047 | 567 (91) | -0.334 (-0.390 to -0.277) | -0.079 (-0.416 to +0.258) | 1271 |
| hold_falling fall_constraint | 320 by 320 ps | 2.844 | 0.665 pass | 2.000 | 0.015 | 10.331 (+0.46 %) | -0.096 | -0.000 | 586 (91) | -0.117 (-0.210 to -0.024) | +0.048 (-0.289 to +0.385) | 1378 |
| hold_falling fall_constraint | 40 by 40 ps | 0.206 | 0.121 pass | 2.000 | 0.018 | 1.753 (+0.36 %) | -0.022 | +0.007 | 478 (91) | -0.035 (-0.042 to -0.028) | -0.048 (-0.385 to +0.289) | 1261 |
| hold_falling fall_constraint | 320 by 40 ps | 2.688 | 0.320 pass | 2.000 | 0.015 | 6.846 (+0.33 %) | -0.297 | -0.040 | 575 (91) | -0.259 (-0.314 to -0.205) | -0.352 (-0.689 to -0.015) | 1244 |

### Thinning the constraint sigma grid

The written sigma table (7 by 7) and the same table on every other index (5, 20, 80 and 320 ps on both axes), each interpolated bilinearly, against a direct screened run at a point no table was built on. The limit is 5 % or 0.1 ps, whichever is larger.

| arc | point | direct | 7 by 7 | error | every other index | error | limit |
|---|---|---|---|---|---|---|---|
| setup_falling rise_constraint | 28 by 28 ps | 1.378 | not written (left out at characterisation) | | | | |
| setup_falling rise_constraint | 240 by 240 ps | 8.812 | not written (left out at characterisation) | | | | |
| setup_falling fall_constraint | 28 by 28 ps | 1.533 | not written (left out at characterisation) | | | | |
| setup_falling fall_constraint | 240 by 240 ps | 7.892 | not written (left out at characterisation) | | | | |
| hold_falling rise_constraint | 28 by 28 ps | 1.366 | not written (left out at characterisation) | | | | |
| hold_falling rise_constraint | 240 by 240 ps | 8.938 | not written (left out at characterisation) | | | | |
| hold_falling fall_constraint | 28 by 28 ps | 1.315 | not written (left out at characterisation) | | | | |
| hold_falling fall_constraint | 240 by 240 ps | 7.978 | not written (left out at characterisation) | | | | |

## Screening misses

A screening miss is a dropped pair holding at least 1 % of the full variance at its point. The list covers the compared points of this study.

| arc | table | point | transistor | parameter | share | screened against full |
|---|---|---|---|---|---|---|
| CLK_Q | cell_rise | 320 ps 46.08 fF | NM0 | fin_thickness | 1.09 % | -0.64 % |
| D_Q | cell_fall | 5 ps 0.72 fF | NM7 | fin_thickness | 1.01 % | -0.59 % |
| D_Q | cell_fall | 40 ps 5.76 fF | NM7 | fin_thickness | 1.29 % | -0.69 % |
| setup_falling | fall_constraint | 40 by 40 ps | NM0 | threshold_voltage | 1.36 % | -1.31 % |

## Misses of the bounds

- constraint: setup_falling rise_constraint at 5 by 5 ps: second-order (fitted8) sigma +10.74 % from the first-order one, over 1 %
- constraint: setup_falling rise_constraint at 320 by 5 ps: second-order (fitted8) playback error 4.599 ps over 2.641 ps
- constraint: setup_falling rise_constraint at 320 by 320 ps: second-order (fitted8) playback error 7.016 ps over 2.000 ps
- constraint: setup_falling rise_constraint at 320 by 40 ps: second-order (fitted8) playback error 3.903 ps over 2.000 ps
- constraint: setup_falling fall_constraint at 5 by 5 ps: second-order (fitted8) sigma -14.14 % from the first-order one, over 1 %
- constraint: setup_falling fall_constraint at 5 by 320 ps: second-order (fitted8) sigma +2.41 % from the first-order one, over 1 %
- constraint: setup_falling fall_constraint at 320 by 5 ps: second-order (fitted8) sigma -2.24 % from the first-order one, over 1 %
- constraint: setup_falling fall_constraint at 320 by 320 ps: second-order (fitted8) playback error 5.325 ps over 2.000 ps
- constraint: setup_falling fall_constraint at 40 by 40 ps: second-order (fitted8) sigma -2.54 % from the first-order one, over 1 %
- constraint: setup_falling fall_constraint at 320 by 40 ps: second-order (fitted8) playback error 2.369 ps over 2.000 ps
- constraint: setup_falling fall_constraint at 320 by 40 ps: second-order (fitted8) sigma -1.72 % from the first-order one, over 1 %
- constraint: hold_falling rise_constraint at 5 by 5 ps: second-order (fitted8) sigma +3.57 % from the first-order one, over 1 %

![errors](study_tt_DHLx1_ASAP7_75t_R_errors.png)
