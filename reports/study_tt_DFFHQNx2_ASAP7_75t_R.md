# Study of DFFHQNx2_ASAP7_75t_R at TT

Made by `evalsigma study --corner tt --cell DFFHQNx2_ASAP7_75t_R` at commit 5125d85 with uncommitted changes. This invocation took 3091 s of wall time on 7 workers (8 cores on the machine) and simulated 25587 runs; every other run was read from the point store of earlier invocations, so the time is not that of the study's runs. The file is written by evalsigma/report.py.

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

Every class is judged at the level 0.05 / m with m = 1230, the count of Monte Carlo intervals of the release: 5 compared points of each grid, times the sigma tables of each cell (DFFHQNx1 8, DFFHQNx2 8, DHLx1 12, DLLx1 12, ICGx1 14, SDFHx1 28), times 3 corners (config/grids.toml). At n = 200 the true sigma then lies between 0.826 and 1.250 times the sample sigma, against 0.885 to 1.147 when the five points of one class were the whole count, so the intervals and class bounds below are wider than in the first study.

## CLK_QN

Sigma in ps. The interval is the Monte Carlo sigma's chi-square interval at the class's Bonferroni-corrected level, and every full and screened sigma must lie inside it and within the class bound of the Monte Carlo sigma.

| table | point | full | screened | screened against full | Monte Carlo (n) | interval | verdict |
|---|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 2.062 | 2.046 | -0.75 % | 2.048 (200) | 1.692 to 2.559 | pass |
| cell_rise | 5 ps 46.08 fF | 4.390 | 4.374 | -0.37 % | 4.182 (200) | 3.455 to 5.226 | pass |
| cell_rise | 320 ps 0.72 fF | 9.203 | 9.187 | -0.18 % | 9.547 (200) | 7.887 to 11.931 | pass |
| cell_rise | 320 ps 46.08 fF | 9.990 | 9.947 | -0.43 % | 10.719 (200) | 8.855 to 13.395 | pass |
| cell_rise | 40 ps 5.76 fF | 2.714 | 2.692 | -0.78 % | 2.720 (200) | 2.247 to 3.399 | pass |
| cell_fall | 5 ps 0.72 fF | 2.827 | 2.814 | -0.47 % | 2.578 (200) | 2.130 to 3.222 | pass |
| cell_fall | 5 ps 46.08 fF | 4.757 | 4.755 | -0.03 % | 4.885 (200) | 4.035 to 6.104 | pass |
| cell_fall | 320 ps 0.72 fF | 9.546 | 9.528 | -0.19 % | 9.913 (200) | 8.189 to 12.388 | pass |
| cell_fall | 320 ps 46.08 fF | 10.307 | 10.281 | -0.26 % | 10.786 (200) | 8.910 to 13.478 | pass |
| cell_fall | 40 ps 5.76 fF | 3.576 | 3.560 | -0.45 % | 3.389 (200) | 2.799 to 4.235 | pass |
| rise_transition | 5 ps 0.72 fF | 0.729 | 0.723 | -0.81 % | 0.809 (200) | 0.668 to 1.011 | pass |
| rise_transition | 5 ps 46.08 fF | 5.754 | 5.745 | -0.15 % | 5.553 (200) | 4.587 to 6.939 | pass |
| rise_transition | 320 ps 0.72 fF | 0.740 | 0.734 | -0.89 % | 0.777 (200) | 0.642 to 0.971 | pass |
| rise_transition | 320 ps 46.08 fF | 5.754 | 5.745 | -0.15 % | 5.708 (200) | 4.715 to 7.133 | pass |
| rise_transition | 40 ps 5.76 fF | 1.074 | 1.070 | -0.43 % | 0.997 (200) | 0.824 to 1.246 | pass |
| fall_transition | 5 ps 0.72 fF | 1.117 | 1.113 | -0.32 % | 1.002 (200) | 0.827 to 1.252 | pass |
| fall_transition | 5 ps 46.08 fF | 3.937 | 3.937 | -0.00 % | 4.212 (200) | 3.480 to 5.264 | pass |
| fall_transition | 320 ps 0.72 fF | 1.112 | 1.107 | -0.46 % | 1.172 (200) | 0.968 to 1.465 | pass |
| fall_transition | 320 ps 46.08 fF | 3.937 | 3.937 | -0.00 % | 4.009 (200) | 3.311 to 5.009 | pass |
| fall_transition | 40 ps 5.76 fF | 1.200 | 1.195 | -0.36 % | 1.175 (200) | 0.970 to 1.468 | pass |

### Class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| clock_to_output rise | 2.270 | 200 | 4.07e-05 | 1230 | 320 ps 46.08 fF |
| clock_to_output fall | 2.284 | 200 | 4.07e-05 | 1230 | 320 ps 46.08 fF |
| transition rise | 1.209 | 200 | 4.07e-05 | 1230 | 320 ps 46.08 fF |
| transition fall | 0.892 | 200 | 4.07e-05 | 1230 | 5 ps 46.08 fF |

### Runs per method and screen

Each method's runs at a point as it would need them on its own. The screened count is 1 + 4 M + 2 S D: the charge run, a plus and a minus probe of each parameter and edge, and the central differences of the kept pairs. A transistor is kept when its channel charge on either edge reaches 0.1 of the largest charge of a transistor outside the output stage on that edge.

| point | full | screened | screened over full | kept (rise, fall, all) | reference (rise, fall) | kept parameters |
|---|---|---|---|---|---|---|
| 5 ps 0.72 fF | 209 | 153 | 0.732 | 11, 9, 17 | NM0 0.961 fC, NM0 1.018 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness; fall_transition: threshold_voltage, mobility, fin_thickness |
| 5 ps 46.08 fF | 209 | 145 | 0.694 | 9, 10, 16 | NM6 1.257 fC, NM19 1.100 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, gate_length, fin_thickness; fall_transition: threshold_voltage, mobility, gate_length, fin_thickness |
| 320 ps 0.72 fF | 209 | 145 | 0.694 | 10, 10, 16 | NM0 0.982 fC, NM0 1.057 fC | cell_rise: threshold_voltage, fin_thickness, mobility; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, fin_thickness, mobility; fall_transition: threshold_voltage, mobility, fin_thickness |
| 320 ps 46.08 fF | 209 | 153 | 0.732 | 10, 11, 17 | NM6 1.248 fC, NM0 1.106 fC | cell_rise: threshold_voltage, mobility, fin_thickness; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness; fall_transition: threshold_voltage, mobility, gate_length, fin_thickness |
| 40 ps 5.76 fF | 209 | 145 | 0.694 | 9, 10, 16 | NM6 1.151 fC, NM0 1.008 fC | cell_rise: threshold_voltage, mobility, gate_length; rise_transition: threshold_voltage, mobility, gate_length; cell_fall: threshold_voltage, mobility, fin_thickness; fall_transition: threshold_voltage, mobility, gate_length |

Kept transistors, and the share of the full variance that all four parameters of the kept transistors hold:

- 5 ps 0.72 fF: rise NM0 NM6 NM7 NM14 NM15 NM16 NM18 NM20 NM23 NM24 NM25; fall NM0 NM2 NM5 NM10 NM11 NM12 NM14 NM19 NM20; held cell_rise 99.68 %, cell_fall 99.82 %, rise_transition 99.99 %, fall_transition 99.97 %
- 5 ps 46.08 fF: rise NM0 NM6 NM7 NM14 NM15 NM20 NM23 NM24 NM25; fall NM0 NM2 NM4 NM5 NM10 NM11 NM12 NM14 NM19 NM20; held cell_rise 99.90 %, cell_fall 99.95 %, rise_transition 100.00 %, fall_transition 100.00 %
- 320 ps 0.72 fF: rise NM0 NM6 NM7 NM13 NM14 NM15 NM20 NM23 NM24 NM25; fall NM0 NM2 NM5 NM10 NM11 NM12 NM13 NM14 NM19 NM20; held cell_rise 99.97 %, cell_fall 99.96 %, rise_transition 99.94 %, fall_transition 99.94 %
- 320 ps 46.08 fF: rise NM0 NM6 NM7 NM13 NM14 NM15 NM20 NM23 NM24 NM25; fall NM0 NM2 NM4 NM5 NM10 NM11 NM12 NM13 NM14 NM19 NM20; held cell_rise 99.97 %, cell_fall 99.98 %, rise_transition 100.00 %, fall_transition 100.00 %
- 40 ps 5.76 fF: rise NM0 NM6 NM7 NM14 NM15 NM20 NM23 NM24 NM25; fall NM0 NM2 NM4 NM5 NM10 NM11 NM12 NM14 NM19 NM20; held cell_rise 99.80 %, cell_fall 99.92 %, rise_transition 99.98 %, fall_transition 100.00 %

### Forward differences

The screened sigma by one-sided differences (one run a pair at plus one sigma) beside the central one. Forward differences are used only if every sigma lies within 1 % of the central one and within 3 % of the full one.

| table | point | central | forward | forward against central | forward against full | runs (central, forward) |
|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 2.0460 | 1.9874 | -2.86 % | -3.60 % | 153, 85 |
| cell_fall | 5 ps 0.72 fF | 2.8136 | 2.7468 | -2.37 % | -2.83 % | 153, 85 |
| rise_transition | 5 ps 0.72 fF | 0.7231 | 0.6843 | -5.38 % | -6.14 % | 153, 85 |
| fall_transition | 5 ps 0.72 fF | 1.1130 | 1.0449 | -6.11 % | -6.42 % | 153, 85 |
| cell_rise | 5 ps 46.08 fF | 4.3738 | 4.2462 | -2.92 % | -3.28 % | 145, 81 |
| cell_fall | 5 ps 46.08 fF | 4.7554 | 4.5807 | -3.67 % | -3.70 % | 145, 81 |
| rise_transition | 5 ps 46.08 fF | 5.7453 | 5.5712 | -3.03 % | -3.17 % | 145, 81 |
| fall_transition | 5 ps 46.08 fF | 3.9373 | 3.7904 | -3.73 % | -3.73 % | 145, 81 |
| cell_rise | 320 ps 0.72 fF | 9.1868 | 9.0730 | -1.24 % | -1.42 % | 145, 81 |
| cell_fall | 320 ps 0.72 fF | 9.5278 | 9.4263 | -1.07 % | -1.25 % | 145, 81 |
| rise_transition | 320 ps 0.72 fF | 0.7336 | 0.6855 | -6.56 % | -7.39 % | 145, 81 |
| fall_transition | 320 ps 0.72 fF | 1.1066 | 1.0305 | -6.88 % | -7.31 % | 145, 81 |
| cell_rise | 320 ps 46.08 fF | 9.9471 | 9.7980 | -1.50 % | -1.92 % | 153, 85 |
| cell_fall | 320 ps 46.08 fF | 10.2806 | 10.1244 | -1.52 % | -1.77 % | 153, 85 |
| rise_transition | 320 ps 46.08 fF | 5.7453 | 5.5704 | -3.04 % | -3.19 % | 153, 85 |
| fall_transition | 320 ps 46.08 fF | 3.9367 | 3.7924 | -3.66 % | -3.66 % | 153, 85 |
| cell_rise | 40 ps 5.76 fF | 2.6924 | 2.6186 | -2.74 % | -3.50 % | 145, 81 |
| cell_fall | 40 ps 5.76 fF | 3.5596 | 3.4345 | -3.51 % | -3.94 % | 145, 81 |
| rise_transition | 40 ps 5.76 fF | 1.0696 | 1.0238 | -4.28 % | -4.69 % | 145, 81 |
| fall_transition | 40 ps 5.76 fF | 1.1952 | 1.1111 | -7.04 % | -7.37 % | 145, 81 |

Worst against central: 7.04 % (fall_transition at 40 ps 5.76 fF). Worst against full: 7.39 % (rise_transition at 320 ps 0.72 fF). The screened method keeps central differences.

### Playback of the sensitivity model

| table | point | worst error (ps) | limit (ps) | RMS residual over sigma |
|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 2.247 | 2.943 | 0.153 |
| cell_fall | 5 ps 0.72 fF | 1.577 | 2.656 | 0.153 |
| rise_transition | 5 ps 0.72 fF | 1.756 | 2.000 | 0.232 |
| fall_transition | 5 ps 0.72 fF | 1.151 | 2.000 | 0.262 |
| cell_rise | 5 ps 46.08 fF | 2.855 | 8.603 | 0.122 |
| cell_fall | 5 ps 46.08 fF | 2.039 | 8.281 | 0.122 |
| rise_transition | 5 ps 46.08 fF | 2.141 | 11.671 | 0.080 |
| fall_transition | 5 ps 46.08 fF | 2.350 | 9.581 | 0.115 |
| cell_rise | 320 ps 0.72 fF | 2.894 | 4.059 | 0.066 |
| cell_fall | 320 ps 0.72 fF | 2.550 | 4.103 | 0.064 |
| rise_transition | 320 ps 0.72 fF | 0.838 | 2.000 | 0.216 |
| fall_transition | 320 ps 0.72 fF | 1.138 | 2.000 | 0.230 |
| cell_rise | 320 ps 46.08 fF | 1.722 | 9.288 | 0.073 |
| cell_fall | 320 ps 46.08 fF | 2.632 | 11.035 | 0.072 |
| rise_transition | 320 ps 46.08 fF | 1.487 | 10.175 | 0.076 |
| fall_transition | 320 ps 46.08 fF | 1.390 | 8.410 | 0.109 |
| cell_rise | 40 ps 5.76 fF | 1.083 | 3.773 | 0.107 |
| cell_fall | 40 ps 5.76 fF | 1.846 | 4.902 | 0.123 |
| rise_transition | 40 ps 5.76 fF | 0.546 | 2.060 | 0.149 |
| fall_transition | 40 ps 5.76 fF | 0.849 | 2.172 | 0.210 |

## Against DFFHQNx1_ASAP7_75t_R

Screened, full and Monte Carlo sigma (ps) of both cells at the same compared points. The figures of DFFHQNx1_ASAP7_75t_R are read from its committed study, reports/study_tt_DFFHQNx1_ASAP7_75t_R.csv.

| table | point | DFFHQNx1_ASAP7_75t_R screened, full, Monte Carlo | this cell | screened ratio | Monte Carlo ratio | kept transistors (sibling, this) | kept parameters (sibling; this) | full and screened runs (sibling; this) |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 5 ps 0.72 fF | 1.869, 1.882, 1.908 | 2.046, 2.062, 2.048 | 1.095 | 1.073 | 15, 17 | threshold_voltage mobility gate_length; threshold_voltage mobility gate_length | 193 137; 209 153 |
| cell_fall | 5 ps 0.72 fF | 2.644, 2.657, 2.681 | 2.814, 2.827, 2.578 | 1.064 | 0.962 | 15, 17 | threshold_voltage mobility fin_thickness; threshold_voltage mobility fin_thickness | 193 137; 209 153 |
| rise_transition | 5 ps 0.72 fF | 0.701, 0.705, 0.698 | 0.723, 0.729, 0.809 | 1.031 | 1.159 | 15, 17 | threshold_voltage mobility gate_length; threshold_voltage mobility gate_length | 193 137; 209 153 |
| fall_transition | 5 ps 0.72 fF | 1.074, 1.079, 1.098 | 1.113, 1.117, 1.002 | 1.037 | 0.912 | 15, 17 | threshold_voltage mobility fin_thickness; threshold_voltage mobility fin_thickness | 193 137; 209 153 |
| cell_rise | 5 ps 46.08 fF | 9.524, 9.542, 10.035 | 4.374, 4.390, 4.182 | 0.459 | 0.417 | 16, 16 | threshold_voltage mobility gate_length; threshold_voltage mobility gate_length | 193 145; 209 145 |
| cell_fall | 5 ps 46.08 fF | 8.220, 8.221, 8.511 | 4.755, 4.757, 4.885 | 0.579 | 0.574 | 16, 16 | threshold_voltage mobility fin_thickness gate_length; threshold_voltage mobility gate_length fin_thickness | 193 145; 209 145 |
| rise_transition | 5 ps 46.08 fF | 16.160, 16.185, 17.321 | 5.745, 5.754, 5.553 | 0.356 | 0.321 | 16, 16 | threshold_voltage mobility gate_length; threshold_voltage mobility gate_length | 193 145; 209 145 |
| fall_transition | 5 ps 46.08 fF | 11.049, 11.049, 11.120 | 3.937, 3.937, 4.212 | 0.356 | 0.379 | 16, 16 | threshold_voltage mobility fin_thickness gate_length; threshold_voltage mobility gate_length fin_thickness | 193 145; 209 145 |
| cell_rise | 320 ps 0.72 fF | 9.134, 9.151, 9.094 | 9.187, 9.203, 9.547 | 1.006 | 1.050 | 14, 16 | threshold_voltage fin_thickness mobility; threshold_voltage fin_thickness mobility | 193 129; 209 145 |
| cell_fall | 320 ps 0.72 fF | 9.551, 9.569, 9.706 | 9.528, 9.546, 9.913 | 0.998 | 1.021 | 14, 16 | threshold_voltage fin_thickness mobility; threshold_voltage fin_thickness mobility | 193 129; 209 145 |
| rise_transition | 320 ps 0.72 fF | 0.702, 0.705, 0.705 | 0.734, 0.740, 0.777 | 1.045 | 1.103 | 14, 16 | threshold_voltage mobility gate_length; threshold_voltage mobility gate_length | 193 129; 209 145 |
| fall_transition | 320 ps 0.72 fF | 1.025, 1.032, 1.054 | 1.107, 1.112, 1.172 | 1.079 | 1.112 | 14, 16 | threshold_voltage mobility fin_thickness; threshold_voltage mobility fin_thickness | 193 129; 209 145 |
| cell_rise | 320 ps 46.08 fF | 13.011, 13.093, 13.276 | 9.947, 9.990, 10.719 | 0.765 | 0.807 | 15, 17 | threshold_voltage mobility gate_length; threshold_voltage mobility fin_thickness | 193 137; 209 153 |
| cell_fall | 320 ps 46.08 fF | 12.295, 12.344, 11.689 | 10.281, 10.307, 10.786 | 0.836 | 0.923 | 15, 17 | threshold_voltage fin_thickness mobility; threshold_voltage mobility fin_thickness | 193 137; 209 153 |
| rise_transition | 320 ps 46.08 fF | 16.160, 16.184, 16.088 | 5.745, 5.754, 5.708 | 0.356 | 0.355 | 15, 17 | threshold_voltage mobility gate_length; threshold_voltage mobility gate_length | 193 137; 209 153 |
| fall_transition | 320 ps 46.08 fF | 11.049, 11.049, 10.952 | 3.937, 3.937, 4.009 | 0.356 | 0.366 | 15, 17 | threshold_voltage mobility fin_thickness gate_length; threshold_voltage mobility gate_length fin_thickness | 193 137; 209 153 |
| cell_rise | 40 ps 5.76 fF | 2.840, 2.858, 2.726 | 2.692, 2.714, 2.720 | 0.948 | 0.998 | 15, 16 | threshold_voltage mobility gate_length; threshold_voltage mobility gate_length | 193 137; 209 145 |
| cell_fall | 40 ps 5.76 fF | 3.503, 3.521, 3.822 | 3.560, 3.576, 3.389 | 1.016 | 0.887 | 15, 16 | threshold_voltage mobility fin_thickness; threshold_voltage mobility fin_thickness | 193 137; 209 145 |
| rise_transition | 40 ps 5.76 fF | 2.150, 2.153, 2.225 | 1.070, 1.074, 0.997 | 0.498 | 0.448 | 15, 16 | threshold_voltage mobility gate_length; threshold_voltage mobility gate_length | 193 137; 209 145 |
| fall_transition | 40 ps 5.76 fF | 1.559, 1.559, 1.613 | 1.195, 1.200, 1.175 | 0.767 | 0.728 | 15, 16 | threshold_voltage mobility gate_length fin_thickness; threshold_voltage mobility gate_length | 193 137; 209 145 |

Points where the screened sigma of DFFHQNx2_ASAP7_75t_R is the larger: cell_rise at 5 ps 0.72 fF (1.095, Monte Carlo 1.073); cell_fall at 5 ps 0.72 fF (1.064, Monte Carlo 0.962); rise_transition at 5 ps 0.72 fF (1.031, Monte Carlo 1.159); fall_transition at 5 ps 0.72 fF (1.037, Monte Carlo 0.912); cell_rise at 320 ps 0.72 fF (1.006, Monte Carlo 1.050); rise_transition at 320 ps 0.72 fF (1.045, Monte Carlo 1.103); fall_transition at 320 ps 0.72 fF (1.079, Monte Carlo 1.112); cell_fall at 40 ps 5.76 fF (1.016, Monte Carlo 0.887).

## Setup and hold

The constraint t0 is the committed NLDM value. Sensitivities come from the implicit function theorem, dt/dP = -(dF/dP) / (dF/dt), with safe steps: a pair whose run loses the capture or leaves the band where the nominal slope holds is run again at half the step, down to a sixteenth of sigma, and then searched directly. Every Monte Carlo sample is searched directly from its linear prediction plus and minus 4 sigma, widened in 2 sigma steps up to five times. Sigma in ps; the points are the constrained (D) slew by the related (CLK) slew.

| class | arc | point | t0 | full | screened | screened against full | Monte Carlo (n) | interval | widened samples | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| setup rise | setup_rising rise_constraint | 5 by 5 ps | 9.338 | 1.281 | 1.265 | -1.25 % | 1.246 (200) | 1.029 to 1.557 | 0 | pass |
| setup rise | setup_rising rise_constraint | 5 by 320 ps | -13.185 | 8.738 | 8.704 | -0.39 % | 7.905 (200) | 6.530 to 9.878 | 0 | pass |
| setup rise | setup_rising rise_constraint | 320 by 5 ps | 41.074 | 7.144 | 7.108 | -0.51 % | 7.480 (200) | 6.179 to 9.347 | 0 | MISS |
| setup rise | setup_rising rise_constraint | 320 by 320 ps | 9.864 | 11.009 | 10.962 | -0.42 % | 10.343 (200) | 8.544 to 12.924 | 0 | pass |
| setup rise | setup_rising rise_constraint | 40 by 40 ps | 9.244 | 1.882 | 1.868 | -0.73 % | 1.858 (200) | 1.535 to 2.322 | 0 | pass |
| setup fall | setup_rising fall_constraint | 5 by 5 ps | 2.214 | 1.870 | 1.844 | -1.38 % | 1.817 (200) | 1.501 to 2.270 | 0 | pass |
| setup fall | setup_rising fall_constraint | 5 by 320 ps | -47.354 | 9.347 | 9.304 | -0.45 % | 8.877 (200) | 7.333 to 11.093 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 320 by 5 ps | 42.771 | 7.069 | 7.046 | -0.31 % | 7.097 (200) | 5.862 to 8.868 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 320 by 320 ps | -14.110 | 12.265 | 12.232 | -0.27 % | 11.962 (200) | 9.881 to 14.947 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 40 by 40 ps | -0.683 | 2.332 | 2.314 | -0.80 % | 2.476 (200) | 2.045 to 3.094 | 0 | pass |
| hold rise | hold_rising rise_constraint | 5 by 5 ps | -3.812 | 0.523 | 0.493 | -5.70 % | 0.514 (200) | 0.425 to 0.643 | 0 | MISS |
| hold rise | hold_rising rise_constraint | 5 by 320 ps | 15.835 | 8.626 | 8.585 | -0.48 % | 8.555 (200) | 7.067 to 10.690 | 0 | pass |
| hold rise | hold_rising rise_constraint | 320 by 5 ps | -27.294 | 6.884 | 6.833 | -0.75 % | 6.906 (200) | 5.705 to 8.630 | 0 | pass |
| hold rise | hold_rising rise_constraint | 320 by 320 ps | -4.684 | 10.819 | 10.756 | -0.58 % | 11.080 (200) | 9.153 to 13.846 | 0 | MISS |
| hold rise | hold_rising rise_constraint | 40 by 40 ps | -4.494 | 1.773 | 1.744 | -1.61 % | 1.712 (200) | 1.414 to 2.139 | 0 | pass |
| hold fall | hold_rising fall_constraint | 5 by 5 ps | 11.609 | 0.984 | 0.976 | -0.85 % | 1.074 (200) | 0.887 to 1.342 | 0 | pass |
| hold fall | hold_rising fall_constraint | 5 by 320 ps | 55.800 | 8.925 | 8.887 | -0.42 % | 9.525 (200) | 7.869 to 11.903 | 0 | pass |
| hold fall | hold_rising fall_constraint | 320 by 5 ps | -8.594 | 8.008 | 7.968 | -0.49 % | 8.321 (200) | 6.874 to 10.398 | 0 | MISS |
| hold fall | hold_rising fall_constraint | 320 by 320 ps | 44.090 | 12.327 | 12.257 | -0.57 % | 12.379 (200) | 10.226 to 15.469 | 0 | MISS |
| hold fall | hold_rising fall_constraint | 40 by 40 ps | 15.893 | 2.108 | 2.098 | -0.46 % | 2.211 (200) | 1.826 to 2.763 | 0 | pass |

### Constraint class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| setup rise | 2.190 | 200 | 4.07e-05 | 1230 | setup_rising rise_constraint 320 by 320 ps |
| setup fall | 2.533 | 200 | 4.07e-05 | 1230 | setup_rising fall_constraint 320 by 320 ps |
| hold rise | 2.347 | 200 | 4.07e-05 | 1230 | hold_rising rise_constraint 320 by 320 ps |
| hold fall | 2.622 | 200 | 4.07e-05 | 1230 | hold_rising fall_constraint 320 by 320 ps |

### Constraint runs and steps

Runs of each method at a point as it would need them on its own. Shrunk counts the pairs whose step was halved at least once, direct the pairs searched directly, recentred the direct searches that left the predicted bracket for the nominal one. The slope step is the h at which the two one-sided slopes of dF/dt agreed within 10 % (unsettled where none did, so every pair was searched directly).

| arc | point | runs full, screened, Monte Carlo | full shrunk, direct, recentred | screened shrunk, direct, recentred | slope step (ps) | kept transistors | kept parameters |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 245, 140, 1225 | 9, 0, 0 | 8, 0, 0 | 0.125 | 14 | threshold_voltage, mobility, fin_thickness |
| setup_rising rise_constraint | 5 by 320 ps | 487, 352, 1951 | 25, 6, 2 | 12, 5, 2 | 0.03125 | 15 | threshold_voltage, fin_thickness |
| setup_rising rise_constraint | 320 by 5 ps | 269, 148, 1361 | 10, 1, 0 | 7, 1, 0 | 0.25 | 17 | threshold_voltage, fin_thickness |
| setup_rising rise_constraint | 320 by 320 ps | 583, 420, 1927 | 32, 9, 0 | 14, 8, 0 | 0.03125 | 16 | threshold_voltage, fin_thickness |
| setup_rising rise_constraint | 40 by 40 ps | 316, 205, 1306 | 17, 2, 0 | 11, 2, 0 | 0.0625 | 13 | threshold_voltage, fin_thickness, mobility |
| setup_rising fall_constraint | 5 by 5 ps | 239, 106, 1137 | 7, 0, 0 | 7, 0, 0 | 0.25 | 10 | threshold_voltage, mobility, gate_length |
| setup_rising fall_constraint | 5 by 320 ps | 386, 215, 1680 | 21, 4, 0 | 6, 4, 0 | 0.0625 | 12 | threshold_voltage, fin_thickness |
| setup_rising fall_constraint | 320 by 5 ps | 235, 134, 1293 | 7, 0, 0 | 7, 0, 0 | 0.5 | 16 | threshold_voltage, mobility, gate_length |
| setup_rising fall_constraint | 320 by 320 ps | 323, 212, 1375 | 16, 2, 0 | 13, 2, 0 | 0.25 | 13 | threshold_voltage, fin_thickness, mobility |
| setup_rising fall_constraint | 40 by 40 ps | 239, 108, 1174 | 6, 0, 0 | 6, 0, 0 | 0.25 | 10 | threshold_voltage, mobility, fin_thickness |
| hold_rising rise_constraint | 5 by 5 ps | 1352, 622, 1093 | 0, 104, 0 | 0, 42, 0 | 0.03125 (unsettled) | 14 | threshold_voltage, mobility, fin_thickness |
| hold_rising rise_constraint | 5 by 320 ps | 1602, 581, 2219 | 0, 104, 0 | 0, 30, 0 | 0.03125 (unsettled) | 15 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 320 by 5 ps | 299, 164, 1473 | 16, 1, 0 | 11, 1, 0 | 0.125 | 15 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 320 by 320 ps | 666, 493, 2160 | 30, 12, 4 | 9, 10, 4 | 0.03125 | 16 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 40 by 40 ps | 355, 240, 1167 | 22, 2, 0 | 15, 2, 0 | 0.03125 | 13 | threshold_voltage, fin_thickness, mobility |
| hold_rising fall_constraint | 5 by 5 ps | 243, 142, 1127 | 8, 0, 0 | 8, 0, 0 | 0.125 | 15 | threshold_voltage, mobility, gate_length |
| hold_rising fall_constraint | 5 by 320 ps | 375, 240, 1676 | 16, 4, 0 | 8, 4, 0 | 0.0625 | 14 | threshold_voltage, fin_thickness |
| hold_rising fall_constraint | 320 by 5 ps | 255, 130, 1358 | 12, 0, 0 | 11, 0, 0 | 0.5 | 17 | threshold_voltage, mobility |
| hold_rising fall_constraint | 320 by 320 ps | 341, 226, 1493 | 19, 2, 0 | 13, 2, 0 | 0.25 | 13 | threshold_voltage, fin_thickness, mobility |
| hold_rising fall_constraint | 40 by 40 ps | 273, 166, 1178 | 15, 0, 0 | 14, 0, 0 | 0.125 | 13 | threshold_voltage, mobility, fin_thickness |

### Constraint playback

The sensitivity model's linear prediction of each sample against its searched value. Beside it is the same model with its constant and its 12 coefficients of largest |C s| refitted by least squares on the same samples. The fit is made on the samples it is measured on, so it shows how far they lie from any linear model near the sensitivity model, and it is no check of the written sigma.

| arc | point | worst error (ps) | limit (ps) | RMS residual over sigma | fit's worst error (ps) | fit's limit (ps) | fit's RMS residual over sigma |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 1.160 | 2.000 | 0.242 | 0.861 | 2.000 | 0.148 |
| setup_rising rise_constraint | 5 by 320 ps | 2.079 | 2.262 | 0.043 | 1.803 | 2.262 | 0.039 |
| setup_rising rise_constraint | 320 by 5 ps | 2.269 | 2.000 | 0.073 | 1.796 | 2.000 | 0.047 |
| setup_rising rise_constraint | 320 by 320 ps | 1.810 | 2.000 | 0.042 | 1.717 | 2.000 | 0.038 |
| setup_rising rise_constraint | 40 by 40 ps | 1.354 | 2.000 | 0.144 | 0.869 | 2.000 | 0.092 |
| setup_rising fall_constraint | 5 by 5 ps | 1.762 | 2.000 | 0.190 | 1.370 | 2.000 | 0.149 |
| setup_rising fall_constraint | 5 by 320 ps | 2.049 | 2.000 | 0.049 | 1.884 | 2.000 | 0.043 |
| setup_rising fall_constraint | 320 by 5 ps | 2.770 | 2.000 | 0.067 | 2.342 | 2.000 | 0.055 |
| setup_rising fall_constraint | 320 by 320 ps | 2.263 | 2.000 | 0.045 | 2.026 | 2.000 | 0.042 |
| setup_rising fall_constraint | 40 by 40 ps | 1.328 | 2.000 | 0.110 | 0.929 | 2.000 | 0.086 |
| hold_rising rise_constraint | 5 by 5 ps | 0.169 | 2.000 | 0.084 | 0.148 | 2.000 | 0.079 |
| hold_rising rise_constraint | 5 by 320 ps | 1.842 | 2.000 | 0.046 | 1.328 | 2.000 | 0.037 |
| hold_rising rise_constraint | 320 by 5 ps | 1.698 | 2.046 | 0.059 | 1.433 | 2.046 | 0.052 |
| hold_rising rise_constraint | 320 by 320 ps | 2.004 | 2.000 | 0.043 | 1.932 | 2.000 | 0.042 |
| hold_rising rise_constraint | 40 by 40 ps | 0.292 | 2.000 | 0.046 | 0.247 | 2.000 | 0.036 |
| hold_rising fall_constraint | 5 by 5 ps | 0.352 | 2.000 | 0.103 | 0.257 | 2.000 | 0.075 |
| hold_rising fall_constraint | 5 by 320 ps | 1.621 | 2.000 | 0.055 | 1.476 | 2.000 | 0.039 |
| hold_rising fall_constraint | 320 by 5 ps | 3.953 | 2.000 | 0.129 | 2.740 | 2.000 | 0.084 |
| hold_rising fall_constraint | 320 by 320 ps | 4.303 | 2.922 | 0.099 | 2.983 | 2.922 | 0.057 |
| hold_rising fall_constraint | 40 by 40 ps | 0.454 | 2.000 | 0.061 | 0.413 | 2.000 | 0.055 |

### Thinning the constraint sigma grid

The written sigma table (7 by 7) and the same table on every other index (5, 20, 80 and 320 ps on both axes), each interpolated bilinearly, against a direct screened run at a point no table was built on. The limit is 5 % or 0.1 ps, whichever is larger.

| arc | point | direct | 7 by 7 | error | every other index | error | limit |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 28 by 28 ps | 1.489 | 1.552 | +4.23 % pass | 1.624 | +9.05 % MISS | 0.100 |
| setup_rising rise_constraint | 240 by 240 ps | 8.483 | 8.605 | +1.44 % pass | 8.843 | +4.24 % pass | 0.424 |
| setup_rising fall_constraint | 28 by 28 ps | 2.018 | 2.072 | +2.66 % pass | 2.173 | +7.70 % MISS | 0.101 |
| setup_rising fall_constraint | 240 by 240 ps | 9.393 | 9.556 | +1.73 % pass | 9.701 | +3.28 % pass | 0.470 |
| hold_rising rise_constraint | 28 by 28 ps | 1.286 | not written (left out at characterisation) | | | | |
| hold_rising rise_constraint | 240 by 240 ps | 8.321 | not written (left out at characterisation) | | | | |
| hold_rising fall_constraint | 28 by 28 ps | 1.636 | 1.699 | +3.80 % pass | 1.778 | +8.65 % MISS | 0.100 |
| hold_rising fall_constraint | 240 by 240 ps | 9.526 | 9.739 | +2.24 % pass | 9.973 | +4.69 % pass | 0.476 |

## Screening misses

A screening miss is a dropped pair holding at least 1 % of the full variance at its point.
The full method runs at the compared points only, so the list covers the compared points of the last `evalsigma characterize`.

| arc | table | point | transistor | parameter | share | screened against full |
|---|---|---|---|---|---|---|
| CLK_D_hold_rising | rise_constraint | 5 by 5 ps | NM19 | threshold_voltage | 9.58 % | -5.70 % |
| CLK_D_hold_rising | rise_constraint | 40 by 40 ps | NM19 | threshold_voltage | 2.36 % | -1.61 % |
| CLK_D_setup_rising | rise_constraint | 5 by 5 ps | NM17 | threshold_voltage | 1.19 % | -1.25 % |
| CLK_D_setup_rising | fall_constraint | 5 by 5 ps | NM6 | fin_thickness | 1.17 % | -1.38 % |
| CLK_QN | rise_transition | 5 ps 0.72 fF | NM7 | fin_thickness | 1.21 % | -0.81 % |
| CLK_QN | rise_transition | 320 ps 0.72 fF | NM7 | fin_thickness | 1.21 % | -0.89 % |

## Misses of the bounds

- constraint: setup_rising rise_constraint at 320 by 5 ps: playback error 2.269 ps over 2.000 ps
- constraint: setup_rising fall_constraint at 5 by 320 ps: playback error 2.049 ps over 2.000 ps
- constraint: setup_rising fall_constraint at 320 by 5 ps: playback error 2.770 ps over 2.000 ps
- constraint: setup_rising fall_constraint at 320 by 320 ps: playback error 2.263 ps over 2.000 ps
- constraint: hold_rising rise_constraint at 5 by 5 ps: screened sigma -5.70 % from full, over 3 %
- constraint: hold_rising rise_constraint at 320 by 320 ps: playback error 2.004 ps over 2.000 ps
- constraint: hold_rising fall_constraint at 320 by 5 ps: playback error 3.953 ps over 2.000 ps
- constraint: hold_rising fall_constraint at 320 by 320 ps: playback error 4.303 ps over 2.922 ps

![errors](study_tt_DFFHQNx2_ASAP7_75t_R_errors.png)
