# Study of DFFHQNx1_ASAP7_75t_R at TT

Made by `evalsigma study --corner tt --cell DFFHQNx1_ASAP7_75t_R` at commit 00f113d. This invocation took 59 s of wall time on 8 workers (8 cores on the machine) and simulated 0 runs; every other run was read from the point store of earlier invocations. The file is written by evalsigma/report.py.

Runs of the study, simulated now or read from the store, that needed a retry, by kind: nodeset 1, shunt 7.

## Declared sigmas

These are assumptions of the study, not kit data. Scaling all of them by one factor scales every sigma by nearly that factor.

| parameter | one-fin sigma |
|---|---|
| DELVTRAND | 25 mV / sqrt(nfin) |
| U0MULT | 4 % / sqrt(nfin) |
| L | 0.4 nm |
| TFIN | 0.2 nm / sqrt(nfin) |

## CLK_QN

Sigma in ps. The interval is the Monte Carlo sigma's chi-square interval at the class's Bonferroni-corrected level, and every full and screened sigma must lie inside it and within the class bound of the Monte Carlo sigma.

| table | point | full | screened | screened against full | Monte Carlo (n) | interval | verdict |
|---|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 1.882 | 1.869 | -0.70 % | 1.908 (200) | 1.688 to 2.188 | pass |
| cell_rise | 5 ps 46.08 fF | 9.542 | 9.524 | -0.20 % | 10.035 (200) | 8.880 to 11.506 | pass |
| cell_rise | 320 ps 0.72 fF | 9.151 | 9.134 | -0.18 % | 9.094 (200) | 8.047 to 10.427 | pass |
| cell_rise | 320 ps 46.08 fF | 13.093 | 13.011 | -0.63 % | 13.276 (200) | 11.748 to 15.222 | pass |
| cell_rise | 40 ps 5.76 fF | 2.858 | 2.840 | -0.61 % | 2.726 (200) | 2.412 to 3.126 | pass |
| cell_fall | 5 ps 0.72 fF | 2.657 | 2.644 | -0.50 % | 2.681 (200) | 2.373 to 3.074 | pass |
| cell_fall | 5 ps 46.08 fF | 8.221 | 8.220 | -0.01 % | 8.511 (200) | 7.532 to 9.759 | pass |
| cell_fall | 320 ps 0.72 fF | 9.569 | 9.551 | -0.19 % | 9.706 (200) | 8.589 to 11.128 | pass |
| cell_fall | 320 ps 46.08 fF | 12.344 | 12.295 | -0.40 % | 11.689 (200) | 10.344 to 13.403 | pass |
| cell_fall | 40 ps 5.76 fF | 3.521 | 3.503 | -0.50 % | 3.822 (200) | 3.382 to 4.383 | pass |
| rise_transition | 5 ps 0.72 fF | 0.705 | 0.701 | -0.58 % | 0.698 (200) | 0.618 to 0.800 | pass |
| rise_transition | 5 ps 46.08 fF | 16.185 | 16.160 | -0.15 % | 17.321 (200) | 15.327 to 19.860 | pass |
| rise_transition | 320 ps 0.72 fF | 0.705 | 0.702 | -0.45 % | 0.705 (200) | 0.624 to 0.808 | pass |
| rise_transition | 320 ps 46.08 fF | 16.184 | 16.160 | -0.15 % | 16.088 (200) | 14.236 to 18.446 | pass |
| rise_transition | 40 ps 5.76 fF | 2.153 | 2.150 | -0.15 % | 2.225 (200) | 1.969 to 2.551 | pass |
| fall_transition | 5 ps 0.72 fF | 1.079 | 1.074 | -0.53 % | 1.098 (200) | 0.972 to 1.259 | pass |
| fall_transition | 5 ps 46.08 fF | 11.049 | 11.049 | -0.00 % | 11.120 (200) | 9.840 to 12.750 | pass |
| fall_transition | 320 ps 0.72 fF | 1.032 | 1.025 | -0.63 % | 1.054 (200) | 0.933 to 1.208 | pass |
| fall_transition | 320 ps 46.08 fF | 11.049 | 11.049 | -0.00 % | 10.952 (200) | 9.691 to 12.557 | pass |
| fall_transition | 40 ps 5.76 fF | 1.559 | 1.559 | -0.00 % | 1.613 (200) | 1.427 to 1.849 | pass |

### Class bounds

| class | bound (ps) | n | level | points | set by |
|---|---|---|---|---|---|
| clock_to_output rise | 1.737 | 200 | 0.0100 | 5 | 320 ps 46.08 fF |
| clock_to_output fall | 1.529 | 200 | 0.0100 | 5 | 320 ps 46.08 fF |
| transition rise | 2.266 | 200 | 0.0100 | 5 | 5 ps 46.08 fF |
| transition fall | 1.455 | 200 | 0.0100 | 5 | 5 ps 46.08 fF |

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

## Screening misses

A screening miss is a dropped pair holding at least 1 % of the full variance at its point.
The full method runs at the compared points only, so the list covers the compared points of the last `evalsigma characterize`.

| arc | table | point | transistor | parameter | share | screened against full |
|---|---|---|---|---|---|---|
| CLK_QN | cell_rise | 320 ps 46.08 fF | NM0 | fin_thickness | 1.03 % | -0.63 % |

## Misses of the bounds

None at the compared points.

![errors](study_tt_DFFHQNx1_ASAP7_75t_R_errors.png)
