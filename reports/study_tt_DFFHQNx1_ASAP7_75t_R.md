# Study of DFFHQNx1_ASAP7_75t_R at TT

Made by `evalsigma study --corner tt --cell DFFHQNx1_ASAP7_75t_R` at commit 07012fc. This invocation took 29 s of wall time on 6 workers (8 cores on the machine) and simulated 0 runs; every other run was read from the point store of earlier invocations. The file is written by evalsigma/report.py.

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
| cell_rise | 5 ps 0.72 fF | 1.883 | 1.883 | -0.00 % | 1.910 (200) | 1.691 to 2.190 | pass |
| cell_rise | 5 ps 46.08 fF | 9.529 | 9.511 | -0.18 % | 10.019 (200) | 8.866 to 11.487 | pass |
| cell_rise | 320 ps 0.72 fF | 9.151 | 9.108 | -0.47 % | 9.094 (200) | 8.047 to 10.427 | pass |
| cell_rise | 320 ps 46.08 fF | 13.093 | 13.012 | -0.62 % | 13.276 (200) | 11.748 to 15.222 | pass |
| cell_rise | 40 ps 5.76 fF | 2.858 | 2.858 | -0.00 % | 2.726 (200) | 2.412 to 3.126 | pass |
| cell_fall | 5 ps 0.72 fF | 2.658 | 2.647 | -0.41 % | 2.680 (200) | 2.372 to 3.073 | pass |
| cell_fall | 5 ps 46.08 fF | 8.222 | 8.222 | -0.00 % | 8.515 (200) | 7.535 to 9.763 | pass |
| cell_fall | 320 ps 0.72 fF | 9.569 | 9.552 | -0.17 % | 9.706 (200) | 8.588 to 11.128 | pass |
| cell_fall | 320 ps 46.08 fF | 12.343 | 12.294 | -0.39 % | 11.689 (200) | 10.344 to 13.402 | pass |
| cell_fall | 40 ps 5.76 fF | 3.520 | 3.504 | -0.46 % | 3.822 (200) | 3.382 to 4.382 | pass |
| rise_transition | 5 ps 0.72 fF | 0.684 | 0.682 | -0.28 % | 0.699 (200) | 0.619 to 0.802 | pass |
| rise_transition | 5 ps 46.08 fF | 16.184 | 16.159 | -0.15 % | 17.319 (200) | 15.326 to 19.858 | pass |
| rise_transition | 320 ps 0.72 fF | 0.722 | 0.719 | -0.35 % | 0.706 (200) | 0.625 to 0.810 | pass |
| rise_transition | 320 ps 46.08 fF | 16.185 | 16.160 | -0.15 % | 16.088 (200) | 14.236 to 18.446 | pass |
| rise_transition | 40 ps 5.76 fF | 2.154 | 2.150 | -0.16 % | 2.225 (200) | 1.969 to 2.551 | pass |
| fall_transition | 5 ps 0.72 fF | 1.081 | 1.076 | -0.39 % | 1.097 (200) | 0.970 to 1.257 | pass |
| fall_transition | 5 ps 46.08 fF | 11.049 | 11.049 | -0.00 % | 11.120 (200) | 9.840 to 12.750 | pass |
| fall_transition | 320 ps 0.72 fF | 1.040 | 1.034 | -0.54 % | 1.052 (200) | 0.931 to 1.207 | pass |
| fall_transition | 320 ps 46.08 fF | 11.048 | 11.048 | -0.00 % | 10.952 (200) | 9.691 to 12.557 | pass |
| fall_transition | 40 ps 5.76 fF | 1.561 | 1.561 | -0.00 % | 1.612 (200) | 1.427 to 1.849 | pass |

### Class bounds

| class | bound (ps) | n | level | points | set by |
|---|---|---|---|---|---|
| clock_to_output rise | 1.737 | 200 | 0.0100 | 5 | 320 ps 46.08 fF |
| clock_to_output fall | 1.529 | 200 | 0.0100 | 5 | 320 ps 46.08 fF |
| transition rise | 2.266 | 200 | 0.0100 | 5 | 5 ps 46.08 fF |
| transition fall | 1.455 | 200 | 0.0100 | 5 | 5 ps 46.08 fF |

### Runs per method and screen

Each method's runs at a point as it would need them on its own. The screened count is 1 + 2 M K + 2 (kept pairs), because the rise and fall edges are screened with their own probes.

| point | full | screened | Monte Carlo | switching (rise, fall) | kept parameters |
|---|---|---|---|---|---|
| 5 ps 0.72 fF | 193 | 255 | 200 | 23, 23 | cell_rise: threshold_voltage, mobility, gate_length, fin_thickness; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness; fall_transition: threshold_voltage, mobility, fin_thickness |
| 5 ps 46.08 fF | 193 | 255 | 200 | 23, 23 | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness, gate_length; fall_transition: threshold_voltage, mobility, fin_thickness, gate_length |
| 320 ps 0.72 fF | 193 | 257 | 200 | 23, 23 | cell_rise: threshold_voltage, fin_thickness; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, fin_thickness, mobility; fall_transition: threshold_voltage, mobility, gate_length |
| 320 ps 46.08 fF | 193 | 255 | 200 | 23, 23 | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, fin_thickness, mobility; fall_transition: threshold_voltage, mobility, fin_thickness, gate_length |
| 40 ps 5.76 fF | 193 | 257 | 200 | 23, 23 | cell_rise: threshold_voltage, mobility, gate_length, fin_thickness; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness; fall_transition: threshold_voltage, mobility, fin_thickness, gate_length |

### Playback of the sensitivity model

| table | point | worst error (ps) | limit (ps) | RMS residual over sigma |
|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 0.881 | 2.567 | 0.132 |
| cell_fall | 5 ps 0.72 fF | 1.430 | 2.046 | 0.134 |
| rise_transition | 5 ps 0.72 fF | 0.526 | 2.000 | 0.181 |
| fall_transition | 5 ps 0.72 fF | 0.897 | 2.000 | 0.190 |
| cell_rise | 5 ps 46.08 fF | 6.639 | 10.363 | 0.108 |
| cell_fall | 5 ps 46.08 fF | 3.767 | 9.578 | 0.103 |
| rise_transition | 5 ps 46.08 fF | 11.231 | 17.862 | 0.098 |
| fall_transition | 5 ps 46.08 fF | 5.234 | 14.975 | 0.097 |
| cell_rise | 320 ps 0.72 fF | 2.641 | 5.908 | 0.071 |
| cell_fall | 320 ps 0.72 fF | 3.424 | 5.846 | 0.072 |
| rise_transition | 320 ps 0.72 fF | 0.425 | 2.000 | 0.148 |
| fall_transition | 320 ps 0.72 fF | 0.958 | 2.000 | 0.200 |
| cell_rise | 320 ps 46.08 fF | 6.635 | 12.532 | 0.097 |
| cell_fall | 320 ps 46.08 fF | 2.801 | 12.392 | 0.086 |
| rise_transition | 320 ps 46.08 fF | 11.635 | 17.830 | 0.101 |
| fall_transition | 320 ps 46.08 fF | 4.019 | 14.920 | 0.097 |
| cell_rise | 40 ps 5.76 fF | 1.847 | 4.678 | 0.120 |
| cell_fall | 40 ps 5.76 fF | 1.113 | 3.801 | 0.108 |
| rise_transition | 40 ps 5.76 fF | 0.926 | 2.840 | 0.108 |
| fall_transition | 40 ps 5.76 fF | 0.649 | 3.022 | 0.127 |

## Screening misses

A screening miss is a dropped pair holding at least 1 % of the full variance at its point.
The list covers every point of the written sigma tables, from the last `evalsigma characterize`.

| arc | table | point | transistor | parameter | share | screened against full |
|---|---|---|---|---|---|---|
| CLK_QN | fall_transition | 5 ps 2.88 fF | NM11 | gate_length | 1.44 % | -0.98 % |
| CLK_QN | cell_rise | 80 ps 5.76 fF | NM23 | mobility | 1.28 % | -1.29 % |
| CLK_QN | cell_fall | 80 ps 23.04 fF | NM11 | mobility | 1.21 % | -1.34 % |
| CLK_QN | cell_fall | 160 ps 46.08 fF | NM11 | mobility | 1.59 % | -1.13 % |
| CLK_QN | fall_transition | 320 ps 2.88 fF | NM11 | fin_thickness | 1.38 % | -0.74 % |
| CLK_QN | cell_rise | 320 ps 46.08 fF | NM0 | fin_thickness | 1.03 % | -0.62 % |

## Misses of the bounds

None at the compared points.

![errors](study_tt_DFFHQNx1_ASAP7_75t_R_errors.png)
