# Study of DFFHQNx2_ASAP7_75t_R at TT

Made by `evalsigma study --corner tt --cell DFFHQNx2_ASAP7_75t_R` at commit c28d290. This invocation took 7142 s of wall time on 8 workers (8 cores on the machine) and simulated 54487 runs; every other run was read from the point store of earlier invocations, so the time is not that of the study's runs. The file is written by evalsigma/report.py.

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
| cell_rise | 5 ps 0.72 fF | 2.062 | 2.046 | -0.75 % | 2.048 (200) | 1.690 to 2.563 | pass |
| cell_rise | 5 ps 46.08 fF | 4.390 | 4.374 | -0.37 % | 4.182 (200) | 3.451 to 5.234 | pass |
| cell_rise | 320 ps 0.72 fF | 9.203 | 9.187 | -0.18 % | 9.547 (200) | 7.878 to 11.948 | pass |
| cell_rise | 320 ps 46.08 fF | 9.990 | 9.947 | -0.43 % | 10.719 (200) | 8.845 to 13.415 | pass |
| cell_rise | 40 ps 5.76 fF | 2.714 | 2.692 | -0.78 % | 2.720 (200) | 2.244 to 3.404 | pass |
| cell_fall | 5 ps 0.72 fF | 2.827 | 2.814 | -0.47 % | 2.578 (200) | 2.127 to 3.226 | pass |
| cell_fall | 5 ps 46.08 fF | 4.757 | 4.755 | -0.03 % | 4.885 (200) | 4.031 to 6.113 | pass |
| cell_fall | 320 ps 0.72 fF | 9.546 | 9.528 | -0.19 % | 9.913 (200) | 8.180 to 12.406 | pass |
| cell_fall | 320 ps 46.08 fF | 10.307 | 10.281 | -0.26 % | 10.786 (200) | 8.900 to 13.498 | pass |
| cell_fall | 40 ps 5.76 fF | 3.576 | 3.560 | -0.45 % | 3.389 (200) | 2.796 to 4.241 | pass |
| rise_transition | 5 ps 0.72 fF | 0.729 | 0.723 | -0.81 % | 0.809 (200) | 0.668 to 1.013 | pass |
| rise_transition | 5 ps 46.08 fF | 5.754 | 5.745 | -0.15 % | 5.553 (200) | 4.582 to 6.949 | pass |
| rise_transition | 320 ps 0.72 fF | 0.740 | 0.734 | -0.89 % | 0.777 (200) | 0.641 to 0.973 | pass |
| rise_transition | 320 ps 46.08 fF | 5.754 | 5.745 | -0.15 % | 5.708 (200) | 4.710 to 7.144 | pass |
| rise_transition | 40 ps 5.76 fF | 1.074 | 1.070 | -0.43 % | 0.997 (200) | 0.823 to 1.248 | pass |
| fall_transition | 5 ps 0.72 fF | 1.117 | 1.113 | -0.32 % | 1.002 (200) | 0.826 to 1.253 | pass |
| fall_transition | 5 ps 46.08 fF | 3.937 | 3.937 | -0.00 % | 4.212 (200) | 3.476 to 5.272 | pass |
| fall_transition | 320 ps 0.72 fF | 1.112 | 1.107 | -0.46 % | 1.172 (200) | 0.967 to 1.467 | pass |
| fall_transition | 320 ps 46.08 fF | 3.937 | 3.937 | -0.00 % | 4.009 (200) | 3.308 to 5.017 | pass |
| fall_transition | 40 ps 5.76 fF | 1.200 | 1.195 | -0.36 % | 1.175 (200) | 0.969 to 1.470 | pass |

### Class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| clock_to_output rise | 2.285 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| clock_to_output fall | 2.299 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| transition rise | 1.217 | 200 | 3.64e-05 | 1374 | 320 ps 46.08 fF |
| transition fall | 0.898 | 200 | 3.64e-05 | 1374 | 5 ps 46.08 fF |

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
| cell_rise | 5 ps 46.08 fF | 4.3738 | 4.2462 | -2.92 % | -3.27 % | 145, 81 |
| cell_fall | 5 ps 46.08 fF | 4.7554 | 4.5807 | -3.67 % | -3.70 % | 145, 81 |
| rise_transition | 5 ps 46.08 fF | 5.7453 | 5.5712 | -3.03 % | -3.17 % | 145, 81 |
| fall_transition | 5 ps 46.08 fF | 3.9373 | 3.7905 | -3.73 % | -3.73 % | 145, 81 |
| cell_rise | 320 ps 0.72 fF | 9.1868 | 9.0730 | -1.24 % | -1.42 % | 145, 81 |
| cell_fall | 320 ps 0.72 fF | 9.5278 | 9.4263 | -1.07 % | -1.25 % | 145, 81 |
| rise_transition | 320 ps 0.72 fF | 0.7336 | 0.6855 | -6.56 % | -7.39 % | 145, 81 |
| fall_transition | 320 ps 0.72 fF | 1.1066 | 1.0305 | -6.88 % | -7.31 % | 145, 81 |
| cell_rise | 320 ps 46.08 fF | 9.9471 | 9.7980 | -1.50 % | -1.92 % | 153, 85 |
| cell_fall | 320 ps 46.08 fF | 10.2806 | 10.1245 | -1.52 % | -1.77 % | 153, 85 |
| rise_transition | 320 ps 46.08 fF | 5.7453 | 5.5704 | -3.04 % | -3.19 % | 153, 85 |
| fall_transition | 320 ps 46.08 fF | 3.9367 | 3.7925 | -3.66 % | -3.66 % | 153, 85 |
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
| fall_transition | 5 ps 46.08 fF | 2.349 | 9.581 | 0.115 |
| cell_rise | 320 ps 0.72 fF | 2.894 | 4.059 | 0.066 |
| cell_fall | 320 ps 0.72 fF | 2.550 | 4.103 | 0.064 |
| rise_transition | 320 ps 0.72 fF | 0.838 | 2.000 | 0.216 |
| fall_transition | 320 ps 0.72 fF | 1.138 | 2.000 | 0.230 |
| cell_rise | 320 ps 46.08 fF | 1.722 | 9.288 | 0.073 |
| cell_fall | 320 ps 46.08 fF | 2.632 | 11.035 | 0.072 |
| rise_transition | 320 ps 46.08 fF | 1.487 | 10.175 | 0.076 |
| fall_transition | 320 ps 46.08 fF | 1.388 | 8.410 | 0.109 |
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
| setup rise | setup_rising rise_constraint | 5 by 5 ps | 9.933 | 1.292 | 1.284 | -0.65 % | 1.257 (200) | 1.037 to 1.573 | 0 | MISS |
| setup rise | setup_rising rise_constraint | 5 by 320 ps | -11.647 | 8.744 | 8.714 | -0.34 % | 7.909 (200) | 6.526 to 9.898 | 0 | pass |
| setup rise | setup_rising rise_constraint | 320 by 5 ps | 41.603 | 7.305 | 7.290 | -0.20 % | 7.648 (200) | 6.310 to 9.571 | 0 | pass |
| setup rise | setup_rising rise_constraint | 320 by 320 ps | 10.930 | 11.122 | 11.082 | -0.36 % | 10.437 (200) | 8.612 to 13.061 | 0 | pass |
| setup rise | setup_rising rise_constraint | 40 by 40 ps | 10.393 | 1.888 | 1.879 | -0.45 % | 1.866 (200) | 1.540 to 2.336 | 0 | MISS |
| setup rise | setup_rising rise_constraint | 320 by 40 ps | 31.910 | 7.351 | 7.337 | -0.19 % | 7.530 (200) | 6.213 to 9.423 | 0 | pass |
| setup fall | setup_rising fall_constraint | 5 by 5 ps | 3.038 | 1.995 | 1.989 | -0.28 % | 1.913 (200) | 1.579 to 2.394 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 5 by 320 ps | -46.935 | 9.344 | 9.302 | -0.45 % | 8.875 (200) | 7.323 to 11.106 | 0 | pass |
| setup fall | setup_rising fall_constraint | 320 by 5 ps | 42.974 | 7.075 | 7.058 | -0.24 % | 7.110 (200) | 5.867 to 8.898 | 0 | pass |
| setup fall | setup_rising fall_constraint | 320 by 320 ps | -13.944 | 12.274 | 12.242 | -0.26 % | 11.972 (200) | 9.878 to 14.982 | 0 | pass |
| setup fall | setup_rising fall_constraint | 40 by 40 ps | -0.166 | 2.365 | 2.352 | -0.55 % | 2.505 (200) | 2.067 to 3.135 | 0 | MISS |
| setup fall | setup_rising fall_constraint | 320 by 40 ps | 31.329 | 7.200 | 7.181 | -0.26 % | 7.244 (200) | 5.978 to 9.066 | 0 | pass |
| hold rise | hold_rising rise_constraint | 5 by 5 ps | -3.812 | 0.523 | 0.521 | -0.38 % | 0.515 (200) | 0.425 to 0.644 | 0 | MISS |
| hold rise | hold_rising rise_constraint | 5 by 320 ps | 15.835 | 8.628 | 8.599 | -0.33 % | 8.556 (200) | 7.060 to 10.708 | 0 | pass |
| hold rise | hold_rising rise_constraint | 320 by 5 ps | -27.281 | 6.885 | 6.860 | -0.37 % | 6.906 (200) | 5.698 to 8.643 | 0 | pass |
| hold rise | hold_rising rise_constraint | 320 by 320 ps | -4.685 | 10.821 | 10.784 | -0.34 % | 11.079 (200) | 9.142 to 13.865 | 0 | pass |
| hold rise | hold_rising rise_constraint | 40 by 40 ps | -4.494 | 1.775 | 1.769 | -0.31 % | 1.713 (200) | 1.413 to 2.143 | 0 | pass |
| hold rise | hold_rising rise_constraint | 320 by 40 ps | -20.574 | 6.974 | 6.948 | -0.38 % | 6.953 (200) | 5.737 to 8.701 | 0 | pass |
| hold fall | hold_rising fall_constraint | 5 by 5 ps | 11.620 | 0.985 | 0.977 | -0.80 % | 1.073 (200) | 0.885 to 1.342 | 0 | MISS |
| hold fall | hold_rising fall_constraint | 5 by 320 ps | 55.802 | 8.924 | 8.886 | -0.42 % | 9.525 (200) | 7.859 to 11.920 | 0 | pass |
| hold fall | hold_rising fall_constraint | 320 by 5 ps | -8.531 | 8.014 | 7.979 | -0.44 % | 8.332 (200) | 6.875 to 10.426 | 0 | MISS |
| hold fall | hold_rising fall_constraint | 320 by 320 ps | 44.098 | 12.319 | 12.249 | -0.56 % | 12.380 (200) | 10.215 to 15.492 | 0 | pass |
| hold fall | hold_rising fall_constraint | 40 by 40 ps | 15.903 | 2.109 | 2.100 | -0.43 % | 2.211 (200) | 1.824 to 2.767 | 0 | pass |
| hold fall | hold_rising fall_constraint | 320 by 40 ps | 1.079 | 8.676 | 8.638 | -0.44 % | 8.120 (200) | 6.700 to 10.161 | 0 | MISS |

### Constraint class bounds

| class | bound (ps) | n | level | m | set by |
|---|---|---|---|---|---|
| setup rise | 2.225 | 200 | 3.64e-05 | 1374 | setup_rising rise_constraint 320 by 320 ps |
| setup fall | 2.552 | 200 | 3.64e-05 | 1374 | setup_rising fall_constraint 320 by 320 ps |
| hold rise | 2.362 | 200 | 3.64e-05 | 1374 | hold_rising rise_constraint 320 by 320 ps |
| hold fall | 2.639 | 200 | 3.64e-05 | 1374 | hold_rising fall_constraint 320 by 320 ps |

### Constraint runs and steps

Runs of each method at a point as it would need them on its own. Shrunk counts the pairs whose step was halved at least once, direct the pairs searched directly, recentred the direct searches that left the predicted bracket for the nominal one. The slope step is the h at which the two one-sided slopes of dF/dt agreed within 10 % (unsettled where none did, so every pair was searched directly).

| arc | point | runs full, screened, Monte Carlo | full shrunk, direct, recentred | screened shrunk, direct, recentred | slope step (ps) | kept transistors | kept parameters |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 245, 157, 1211 | 9, 0, 0 | 9, 0, 0 | 0.125 | 15 | threshold_voltage, mobility, fin_thickness |
| setup_rising rise_constraint | 5 by 320 ps | 1496, 630, 1968 | 0, 104, 0 | 0, 36, 0 | 0.03125 (unsettled) | 18 | threshold_voltage, fin_thickness |
| setup_rising rise_constraint | 320 by 5 ps | 269, 196, 1384 | 10, 1, 0 | 9, 1, 0 | 0.25 | 17 | threshold_voltage, fin_thickness, mobility |
| setup_rising rise_constraint | 320 by 320 ps | 575, 451, 1946 | 32, 9, 0 | 17, 8, 0 | 0.03125 | 19 | threshold_voltage, fin_thickness |
| setup_rising rise_constraint | 40 by 40 ps | 317, 238, 1303 | 17, 2, 0 | 14, 2, 0 | 0.0625 | 16 | threshold_voltage, fin_thickness, mobility |
| setup_rising rise_constraint | 320 by 40 ps | 305, 236, 1458 | 16, 1, 0 | 15, 1, 0 | 0.125 | 17 | threshold_voltage, fin_thickness, mobility |
| setup_rising fall_constraint | 5 by 5 ps | 239, 154, 1129 | 7, 0, 0 | 7, 0, 0 | 0.25 | 12 | threshold_voltage, mobility, fin_thickness, gate_length |
| setup_rising fall_constraint | 5 by 320 ps | 385, 233, 1687 | 21, 4, 0 | 8, 4, 0 | 0.0625 | 14 | threshold_voltage, fin_thickness |
| setup_rising fall_constraint | 320 by 5 ps | 235, 145, 1288 | 7, 0, 0 | 7, 0, 0 | 0.5 | 16 | threshold_voltage, mobility, gate_length |
| setup_rising fall_constraint | 320 by 320 ps | 324, 235, 1374 | 17, 2, 0 | 14, 2, 0 | 0.25 | 15 | threshold_voltage, fin_thickness, mobility |
| setup_rising fall_constraint | 40 by 40 ps | 239, 137, 1145 | 6, 0, 0 | 6, 0, 0 | 0.25 | 13 | threshold_voltage, mobility, fin_thickness |
| setup_rising fall_constraint | 320 by 40 ps | 273, 187, 1330 | 10, 1, 0 | 8, 1, 0 | 0.25 | 16 | threshold_voltage, mobility, gate_length |
| hold_rising rise_constraint | 5 by 5 ps | 1321, 732, 1072 | 0, 104, 0 | 0, 51, 0 | 0.03125 (unsettled) | 17 | threshold_voltage, mobility, fin_thickness |
| hold_rising rise_constraint | 5 by 320 ps | 1462, 642, 2192 | 0, 104, 0 | 0, 36, 0 | 0.03125 (unsettled) | 18 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 320 by 5 ps | 298, 198, 1476 | 16, 1, 0 | 13, 1, 0 | 0.125 | 19 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 320 by 320 ps | 1435, 660, 2161 | 0, 104, 0 | 0, 38, 0 | 0.03125 (unsettled) | 19 | threshold_voltage, fin_thickness |
| hold_rising rise_constraint | 40 by 40 ps | 355, 275, 1165 | 22, 2, 0 | 17, 2, 0 | 0.03125 | 16 | threshold_voltage, fin_thickness, mobility |
| hold_rising rise_constraint | 320 by 40 ps | 390, 275, 1487 | 20, 4, 0 | 12, 4, 0 | 0.0625 | 18 | threshold_voltage, fin_thickness |
| hold_rising fall_constraint | 5 by 5 ps | 243, 156, 1126 | 8, 0, 0 | 8, 0, 0 | 0.125 | 16 | threshold_voltage, mobility, gate_length |
| hold_rising fall_constraint | 5 by 320 ps | 374, 253, 1669 | 16, 4, 0 | 8, 4, 0 | 0.0625 | 16 | threshold_voltage, fin_thickness |
| hold_rising fall_constraint | 320 by 5 ps | 255, 147, 1361 | 12, 0, 0 | 11, 0, 0 | 0.5 | 18 | threshold_voltage, mobility |
| hold_rising fall_constraint | 320 by 320 ps | 341, 243, 1488 | 19, 2, 0 | 13, 2, 0 | 0.25 | 14 | threshold_voltage, fin_thickness, mobility |
| hold_rising fall_constraint | 40 by 40 ps | 273, 181, 1176 | 15, 0, 0 | 14, 0, 0 | 0.125 | 14 | threshold_voltage, mobility, fin_thickness |
| hold_rising fall_constraint | 320 by 40 ps | 257, 150, 1377 | 13, 0, 0 | 12, 0, 0 | 0.5 | 18 | threshold_voltage, mobility |

### The screen on both sides of the cliff

The charge screen keeps a transistor whose channel charge reaches the fraction of the reference in the t0 run or in the first trial past the cliff, where the capture is lost. The cliff is bracketed by steps from t0 that double from 0.8 ps and then bisected to 0.1 ps; the trial past it has no output edge, so its window closes as long after its clock ramp starts as the t0 run's did. The screen of the t0 run alone is run beside it for this table; the library uses the two-sided one.

| arc | point | t0 (ps) | trial past the cliff (ps) | cliff runs | kept, t0 run alone | kept, both runs | kept only past the cliff | screened runs, t0 run alone | screened runs, both | screened against full, t0 run alone | screened against full, both |
|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 9.933 | 7.733 | 9 | 14 | 15 | NM17 | 140 | 157 | -1.24 % | -0.65 % |
| setup_rising rise_constraint | 5 by 320 ps | -11.647 | -12.047 | 5 | 15 | 18 | NM6 NM17 NM18 | 539 | 630 | -0.39 % | -0.34 % |
| setup_rising rise_constraint | 320 by 5 ps | 41.603 | 37.803 | 10 | 16 | 17 | NM17 | 180 | 196 | -0.23 % | -0.20 % |
| setup_rising rise_constraint | 320 by 320 ps | 10.930 | 10.230 | 6 | 16 | 19 | NM6 NM17 NM18 | 414 | 451 | -0.42 % | -0.36 % |
| setup_rising rise_constraint | 40 by 40 ps | 10.393 | 9.193 | 6 | 13 | 16 | NM16 NM17 NM18 | 208 | 238 | -0.78 % | -0.45 % |
| setup_rising rise_constraint | 320 by 40 ps | 31.910 | 29.310 | 8 | 15 | 17 | NM17 NM18 | 214 | 236 | -0.23 % | -0.19 % |
| setup_rising fall_constraint | 5 by 5 ps | 3.038 | -1.062 | 10 | 10 | 12 | NM4 NM5 | 128 | 154 | -0.50 % | -0.28 % |
| setup_rising fall_constraint | 5 by 320 ps | -46.935 | -48.435 | 7 | 12 | 14 | NM4 NM5 | 214 | 233 | -0.46 % | -0.45 % |
| setup_rising fall_constraint | 320 by 5 ps | 42.974 | 37.774 | 11 | 13 | 16 | NM4 NM5 NM17 | 116 | 145 | -0.31 % | -0.24 % |
| setup_rising fall_constraint | 320 by 320 ps | -13.944 | -18.144 | 10 | 13 | 15 | NM4 NM5 | 213 | 235 | -0.27 % | -0.26 % |
| setup_rising fall_constraint | 40 by 40 ps | -0.166 | -3.766 | 11 | 10 | 13 | NM4 NM5 NM17 | 108 | 137 | -0.79 % | -0.55 % |
| setup_rising fall_constraint | 320 by 40 ps | 31.329 | 26.529 | 11 | 13 | 16 | NM4 NM5 NM17 | 160 | 187 | -0.34 % | -0.26 % |
| hold_rising rise_constraint | 5 by 5 ps | -3.812 | -4.412 | 5 | 14 | 17 | NM4 NM5 NM19 | 610 | 732 | -5.74 % | -0.38 % |
| hold_rising rise_constraint | 5 by 320 ps | 15.835 | 15.585 | 6 | 15 | 18 | NM4 NM5 NM19 | 557 | 642 | -0.49 % | -0.33 % |
| hold_rising rise_constraint | 320 by 5 ps | -27.281 | -29.281 | 9 | 15 | 19 | NM4 NM5 NM13 NM19 | 163 | 198 | -0.75 % | -0.37 % |
| hold_rising rise_constraint | 320 by 320 ps | -4.685 | -5.085 | 5 | 16 | 19 | NM4 NM5 NM19 | 572 | 660 | -0.59 % | -0.34 % |
| hold_rising rise_constraint | 40 by 40 ps | -4.494 | -5.194 | 5 | 13 | 16 | NM4 NM5 NM19 | 240 | 275 | -1.61 % | -0.31 % |
| hold_rising rise_constraint | 320 by 40 ps | -20.574 | -21.974 | 6 | 15 | 18 | NM4 NM5 NM19 | 245 | 275 | -0.76 % | -0.38 % |
| hold_rising fall_constraint | 5 by 5 ps | 11.620 | 9.720 | 8 | 15 | 16 | NM17 | 142 | 156 | -0.85 % | -0.80 % |
| hold_rising fall_constraint | 5 by 320 ps | 55.802 | 54.702 | 7 | 14 | 16 | NM17 NM18 | 239 | 253 | -0.42 % | -0.42 % |
| hold_rising fall_constraint | 320 by 5 ps | -8.531 | -17.331 | 13 | 17 | 18 | NM17 | 130 | 147 | -0.49 % | -0.44 % |
| hold_rising fall_constraint | 320 by 320 ps | 44.098 | 38.298 | 11 | 13 | 14 | NM17 | 226 | 243 | -0.56 % | -0.56 % |
| hold_rising fall_constraint | 40 by 40 ps | 15.903 | 13.253 | 9 | 13 | 14 | NM17 | 166 | 181 | -0.46 % | -0.43 % |
| hold_rising fall_constraint | 320 by 40 ps | 1.079 | -7.221 | 12 | 17 | 18 | NM17 | 134 | 150 | -0.49 % | -0.44 % |

### Constraint playback

The sensitivity model's linear prediction of each sample against its searched value. Beside it is the same model with its constant and its 12 coefficients of largest |C s| refitted by least squares on the same samples. The fit is made on the samples it is measured on, so it shows how far they lie from any linear model near the sensitivity model, and it is no check of the written sigma.

| arc | point | worst error (ps) | limit (ps) | RMS residual over sigma | fit's worst error (ps) | fit's limit (ps) | fit's RMS residual over sigma |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 1.152 | 2.000 | 0.233 | 0.869 | 2.000 | 0.148 |
| setup_rising rise_constraint | 5 by 320 ps | 2.114 | 2.183 | 0.045 | 1.800 | 2.183 | 0.040 |
| setup_rising rise_constraint | 320 by 5 ps | 2.623 | 2.000 | 0.080 | 2.070 | 2.000 | 0.051 |
| setup_rising rise_constraint | 320 by 320 ps | 2.085 | 2.000 | 0.044 | 1.991 | 2.000 | 0.039 |
| setup_rising rise_constraint | 40 by 40 ps | 1.318 | 2.000 | 0.141 | 0.825 | 2.000 | 0.090 |
| setup_rising rise_constraint | 320 by 40 ps | 2.575 | 2.000 | 0.085 | 1.907 | 2.000 | 0.051 |
| setup_rising fall_constraint | 5 by 5 ps | 1.710 | 2.000 | 0.179 | 1.344 | 2.000 | 0.139 |
| setup_rising fall_constraint | 5 by 320 ps | 2.059 | 2.000 | 0.049 | 1.942 | 2.000 | 0.043 |
| setup_rising fall_constraint | 320 by 5 ps | 2.771 | 2.000 | 0.068 | 2.365 | 2.000 | 0.057 |
| setup_rising fall_constraint | 320 by 320 ps | 2.254 | 2.000 | 0.046 | 2.067 | 2.000 | 0.043 |
| setup_rising fall_constraint | 40 by 40 ps | 1.344 | 2.000 | 0.107 | 0.970 | 2.000 | 0.087 |
| setup_rising fall_constraint | 320 by 40 ps | 2.258 | 2.000 | 0.064 | 1.597 | 2.000 | 0.044 |
| hold_rising rise_constraint | 5 by 5 ps | 0.179 | 2.000 | 0.084 | 0.156 | 2.000 | 0.079 |
| hold_rising rise_constraint | 5 by 320 ps | 1.818 | 2.000 | 0.046 | 1.320 | 2.000 | 0.037 |
| hold_rising rise_constraint | 320 by 5 ps | 1.693 | 2.045 | 0.059 | 1.432 | 2.045 | 0.052 |
| hold_rising rise_constraint | 320 by 320 ps | 2.029 | 2.000 | 0.044 | 1.955 | 2.000 | 0.042 |
| hold_rising rise_constraint | 40 by 40 ps | 0.296 | 2.000 | 0.046 | 0.245 | 2.000 | 0.035 |
| hold_rising rise_constraint | 320 by 40 ps | 2.400 | 2.000 | 0.058 | 2.240 | 2.000 | 0.053 |
| hold_rising fall_constraint | 5 by 5 ps | 0.332 | 2.000 | 0.103 | 0.257 | 2.000 | 0.074 |
| hold_rising fall_constraint | 5 by 320 ps | 1.622 | 2.000 | 0.055 | 1.476 | 2.000 | 0.039 |
| hold_rising fall_constraint | 320 by 5 ps | 3.963 | 2.000 | 0.129 | 2.841 | 2.000 | 0.084 |
| hold_rising fall_constraint | 320 by 320 ps | 4.375 | 2.923 | 0.099 | 2.976 | 2.923 | 0.057 |
| hold_rising fall_constraint | 40 by 40 ps | 0.453 | 2.000 | 0.061 | 0.413 | 2.000 | 0.055 |
| hold_rising fall_constraint | 320 by 40 ps | 4.615 | 2.000 | 0.172 | 3.654 | 2.000 | 0.120 |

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

The rule: the cheapest candidate that plays back within the limit at every compared point wins, as long as it costs fewer runs than the Monte Carlo at that point. Candidates that pass at every scored point, cheapest first: none. The rule picks no candidate from what was built; config/grids.toml names fitted8.

#### The chosen model (fitted8) at every compared point

| arc | point | linear worst error (ps) | worst error (ps) | limit (ps) | RMS residual over sigma | sigma (against first order) | mean shift (ps) | skewness | runs (searches) | samples' nonlinear mean (ps) | samples' skewness | Monte Carlo runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 1.152 | 0.457 pass | 2.000 | 0.104 | 1.362 (+5.42 %) | +0.154 | +0.457 | 498 (91) | +0.218 (+0.191 to +0.245) | +0.584 (+0.247 to +0.921) | 1211 |
| setup_rising rise_constraint | 5 by 320 ps | 2.114 | 0.649 pass | 2.000 | 0.020 | 8.779 (+0.40 %) | -0.247 | -0.039 | 761 (91) | -0.164 (-0.209 to -0.120) | -0.185 (-0.522 to +0.152) | 1968 |
| setup_rising rise_constraint | 320 by 5 ps | 2.623 | 0.733 pass | 2.047 | 0.027 | 7.315 (+0.14 %) | +0.350 | +0.065 | 565 (91) | +0.461 (+0.405 to +0.516) | -0.021 (-0.358 to +0.316) | 1384 |
| setup_rising rise_constraint | 320 by 320 ps | 2.085 | 0.508 pass | 2.000 | 0.018 | 11.128 (+0.05 %) | +0.128 | +0.002 | 732 (91) | +0.193 (+0.135 to +0.250) | +0.172 (-0.165 to +0.509) | 1946 |
| setup_rising rise_constraint | 40 by 40 ps | 1.318 | 0.501 pass | 2.000 | 0.070 | 1.936 (+2.53 %) | +0.130 | +0.044 | 559 (91) | +0.181 (+0.154 to +0.208) | -0.140 (-0.477 to +0.197) | 1303 |
| setup_rising rise_constraint | 320 by 40 ps | 2.575 | 0.941 pass | 2.375 | 0.027 | 7.366 (+0.22 %) | +0.433 | +0.063 | 596 (91) | +0.500 (+0.444 to +0.556) | +0.313 (-0.024 to +0.650) | 1458 |
| setup_rising fall_constraint | 5 by 5 ps | 1.710 | 0.489 pass | 2.000 | 0.058 | 2.031 (+1.83 %) | +0.171 | +0.453 | 511 (91) | +0.194 (+0.154 to +0.233) | +0.628 (+0.291 to +0.965) | 1129 |
| setup_rising fall_constraint | 5 by 320 ps | 2.059 | 0.494 pass | 2.000 | 0.016 | 9.365 (+0.22 %) | -0.218 | -0.019 | 648 (91) | -0.175 (-0.230 to -0.120) | -0.116 (-0.453 to +0.221) | 1687 |
| setup_rising fall_constraint | 320 by 5 ps | 2.771 | 0.309 pass | 2.000 | 0.016 | 7.114 (+0.55 %) | +0.210 | +0.043 | 537 (91) | +0.261 (+0.204 to +0.318) | +0.052 (-0.285 to +0.389) | 1288 |
| setup_rising fall_constraint | 320 by 320 ps | 2.254 | 0.928 pass | 2.000 | 0.017 | 12.357 (+0.67 %) | +0.046 | +0.004 | 592 (91) | +0.107 (+0.032 to +0.181) | +0.229 (-0.108 to +0.566) | 1374 |
| setup_rising fall_constraint | 40 by 40 ps | 1.344 | 0.378 pass | 2.000 | 0.047 | 2.449 (+3.55 %) | +0.149 | +0.119 | 509 (91) | +0.141 (+0.109 to +0.173) | +0.277 (-0.060 to +0.614) | 1145 |
| setup_rising fall_constraint | 320 by 40 ps | 2.258 | 0.518 pass | 2.000 | 0.015 | 7.235 (+0.49 %) | +0.303 | +0.049 | 538 (91) | +0.323 (+0.277 to +0.369) | -0.185 (-0.522 to +0.152) | 1330 |
| hold_rising rise_constraint | 5 by 5 ps | 0.179 | 0.132 pass | 2.000 | 0.059 | 0.532 (+1.81 %) | -0.017 | -0.007 | 618 (91) | -0.001 (-0.007 to +0.005) | -0.216 (-0.553 to +0.121) | 1072 |
| hold_rising rise_constraint | 5 by 320 ps | 1.818 | 0.698 pass | 2.000 | 0.014 | 8.649 (+0.25 %) | +0.220 | +0.043 | 785 (91) | +0.216 (+0.171 to +0.262) | +0.172 (-0.165 to +0.509) | 2192 |
| hold_rising rise_constraint | 320 by 5 ps | 1.693 | 0.530 pass | 2.045 | 0.017 | 6.896 (+0.16 %) | -0.195 | -0.035 | 612 (91) | -0.188 (-0.238 to -0.137) | +0.053 (-0.284 to +0.390) | 1476 |
| hold_rising rise_constraint | 320 by 320 ps | 2.029 | 0.636 pass | 2.000 | 0.017 | 10.867 (+0.42 %) | -0.094 | +0.012 | 820 (91) | -0.060 (-0.126 to +0.007) | -0.073 (-0.410 to +0.264) | 2161 |
| hold_rising rise_constraint | 40 by 40 ps | 0.296 | 0.185 pass | 2.000 | 0.031 | 1.773 (-0.13 %) | +0.021 | +0.019 | 589 (91) | +0.047 (+0.038 to +0.056) | +0.152 (-0.185 to +0.489) | 1165 |
| hold_rising rise_constraint | 320 by 40 ps | 2.400 | 0.492 pass | 2.000 | 0.017 | 6.995 (+0.30 %) | -0.172 | -0.049 | 622 (91) | -0.137 (-0.190 to -0.084) | +0.318 (-0.019 to +0.655) | 1487 |
| hold_rising fall_constraint | 5 by 5 ps | 0.332 | 0.308 pass | 2.000 | 0.081 | 1.021 (+3.66 %) | +0.047 | -0.050 | 467 (91) | +0.074 (+0.062 to +0.085) | +0.112 (-0.225 to +0.448) | 1126 |
| hold_rising fall_constraint | 5 by 320 ps | 1.622 | 0.400 pass | 2.000 | 0.016 | 8.926 (+0.02 %) | +0.266 | +0.060 | 646 (91) | +0.357 (+0.303 to +0.410) | +0.307 (-0.030 to +0.644) | 1669 |
| hold_rising fall_constraint | 320 by 5 ps | 3.963 | 2.616 MISS | 2.000 | 0.058 | 8.270 (+3.20 %) | +0.644 | +0.128 | 579 (91) | +0.773 (+0.669 to +0.877) | +0.220 (-0.117 to +0.557) | 1361 |
| hold_rising fall_constraint | 320 by 320 ps | 4.375 | 1.717 pass | 2.000 | 0.051 | 12.351 (+0.26 %) | +0.613 | +0.052 | 601 (91) | +0.977 (+0.874 to +1.080) | +0.146 (-0.191 to +0.483) | 1488 |
| hold_rising fall_constraint | 40 by 40 ps | 0.453 | 0.391 pass | 2.000 | 0.052 | 2.119 (+0.46 %) | +0.011 | -0.023 | 490 (91) | +0.027 (+0.008 to +0.045) | +0.037 (-0.300 to +0.374) | 1176 |
| hold_rising fall_constraint | 320 by 40 ps | 4.615 | 2.807 MISS | 2.000 | 0.092 | 8.753 (+0.88 %) | +0.658 | +0.197 | 525 (91) | +0.970 (+0.831 to +1.109) | +0.006 (-0.331 to +0.343) | 1377 |

### Thinning the constraint sigma grid

The written sigma table (7 by 7) and the same table on every other index (5, 20, 80 and 320 ps on both axes), each interpolated bilinearly, against a direct screened run at a point no table was built on. The limit is 5 % or 0.1 ps, whichever is larger.

| arc | point | direct | 7 by 7 | error | every other index | error | limit |
|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 28 by 28 ps | 1.496 | 1.557 | +4.09 % pass | 1.635 | +9.29 % MISS | 0.100 |
| setup_rising rise_constraint | 240 by 240 ps | 8.567 | 8.731 | +1.91 % pass | 8.947 | +4.44 % pass | 0.428 |
| setup_rising fall_constraint | 28 by 28 ps | 2.069 | 2.123 | +2.58 % pass | 2.230 | +7.77 % MISS | 0.103 |
| setup_rising fall_constraint | 240 by 240 ps | 9.412 | 9.565 | +1.62 % pass | 9.713 | +3.20 % pass | 0.471 |
| hold_rising rise_constraint | 28 by 28 ps | 1.310 | 1.340 | +2.25 % pass | 1.370 | +4.52 % pass | 0.100 |
| hold_rising rise_constraint | 240 by 240 ps | 8.347 | 8.477 | +1.55 % pass | 8.703 | +4.26 % pass | 0.417 |
| hold_rising fall_constraint | 28 by 28 ps | 1.637 | 1.699 | +3.81 % pass | 1.778 | +8.62 % MISS | 0.100 |
| hold_rising fall_constraint | 240 by 240 ps | 9.529 | 9.745 | +2.27 % pass | 9.971 | +4.64 % pass | 0.476 |

### Second-order terms against DFFHQNx1_ASAP7_75t_R

The chosen model (fitted8) was chosen on DFFHQNx1_ASAP7_75t_R, so this cell is the one it was not chosen on. Its terms sit beside those of DFFHQNx1_ASAP7_75t_R, read from liberty/tt/records/second_order/DFFHQNx1_ASAP7_75t_R.json. Devices go by the DFFHQNx1_ASAP7_75t_R names (NM12 as NM11; NM13 as NM12; NM14 as NM13; NM15 as NM14; NM16 as NM15; NM17 as NM16; NM18 as NM17; NM19 as NM18; NM20 as NM19; NM21 as NM20; NM22 as NM21; NM23 as NM22; NM24 as NM23; NM25 as NM23). A term is listed where either cell's |H| is over 0.1 ps per sigma squared and the two differ by more than 20% of the larger; a term that one model lacks counts as 0. The devices are the 3 whose full variance (sum of (C s)^2 over their parameters, ps^2) moved most between the cells.

| arc | point | full sigma, DFFHQNx1_ASAP7_75t_R and this cell (ratio) | devices whose variance moved most (DFFHQNx1_ASAP7_75t_R to this cell) | terms over the floor | terms that differ (DFFHQNx1_ASAP7_75t_R to this cell) |
|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 1.431, 1.292 (0.903) | NM19 0.3703 to 0.2106; NM18 1.1459 to 1.0029; NM0 0.2117 to 0.1704 | 1 | NM18 threshold_voltage squared +0.179 to +0.232 |
| setup_rising rise_constraint | 5 by 320 ps | 8.769, 8.744 (0.997) | NM0 69.9570 to 69.4020; NM18 0.4661 to 0.5192; NM5 0.0243 to 0.0486 | 3 | none |
| setup_rising rise_constraint | 320 by 5 ps | 7.327, 7.305 (0.997) | NM19 0.5293 to 0.3762; NM2 48.4188 to 48.2971; NM5 0.0091 to 0.0737 | 4 | NM18 threshold_voltage squared +0.168 to +0.233 |
| setup_rising rise_constraint | 320 by 320 ps | 11.165, 11.122 (0.996) | NM0 68.0781 to 66.9278; NM18 1.0185 to 1.1276; NM2 46.2055 to 46.2794 | 6 | none |
| setup_rising rise_constraint | 40 by 40 ps | 1.905, 1.888 (0.991) | NM0 1.5318 to 1.4765; NM19 0.1111 to 0.0690; NM5 0.0088 to 0.0434 | 1 | none |
| setup_rising rise_constraint | 320 by 40 ps | 7.362, 7.351 (0.999) | NM19 0.3922 to 0.2632; NM5 0.0228 to 0.1295; NM0 1.8582 to 1.7580 | 4 | none |
| setup_rising fall_constraint | 5 by 5 ps | 2.024, 1.995 (0.985) | NM13 0.5810 to 0.4364; NM19 0.2759 to 0.3885; NM15 0.3640 to 0.3288 | 2 | none |
| setup_rising fall_constraint | 5 by 320 ps | 9.340, 9.344 (1.000) | NM0 82.2881 to 82.3987; NM13 1.2462 to 1.1443; NM6 0.7535 to 0.8059 | 4 | none |
| setup_rising fall_constraint | 320 by 5 ps | 7.069, 7.075 (1.001) | NM6 3.4921 to 3.5810; NM19 0.2091 to 0.2954; NM14 41.8216 to 41.7740 | 4 | none |
| setup_rising fall_constraint | 320 by 320 ps | 12.317, 12.274 (0.997) | NM0 94.3423 to 93.4433; NM19 0.3420 to 0.5254; NM14 46.6858 to 46.5049 | 9 | NM0 threshold_voltage squared -0.112 to -0.140; NM13 threshold_voltage squared -0.127 to -0.066; NM14 threshold_voltage squared +0.109 to +0.166; NM14 threshold_voltage with NM2 threshold_voltage +0.127 to +0.160; NM14 threshold_voltage with NM6 threshold_voltage -0.131 to -0.011; NM6 threshold_voltage squared +0.143 to +0.219 |
| setup_rising fall_constraint | 40 by 40 ps | 2.340, 2.365 (1.011) | NM6 1.4989 to 1.6134; NM19 0.1474 to 0.2334; NM13 0.4238 to 0.3558 | 1 | none |
| setup_rising fall_constraint | 320 by 40 ps | 7.186, 7.200 (1.002) | NM6 3.2487 to 3.3497; NM19 0.2077 to 0.3016; NM14 42.2724 to 42.3342 | 4 | none |
| hold_rising rise_constraint | 5 by 5 ps | 0.515, 0.523 (1.016) | NM19 0.0214 to 0.0306; NM6 0.0477 to 0.0534; NM18 0.0306 to 0.0266 | 0 | none |
| hold_rising rise_constraint | 5 by 320 ps | 8.622, 8.628 (1.001) | NM0 67.7235 to 67.7684; NM19 0.0836 to 0.1155; NM6 0.1814 to 0.1993 | 3 | none |
| hold_rising rise_constraint | 320 by 5 ps | 6.886, 6.885 (1.000) | NM2 42.2986 to 41.9691; NM19 0.2402 to 0.3669; NM6 0.6772 to 0.7798 | 3 | NM2 threshold_voltage squared -0.220 to -0.172 |
| hold_rising rise_constraint | 320 by 320 ps | 10.815, 10.821 (1.001) | NM2 40.6794 to 40.5466; NM19 0.1774 to 0.2437; NM0 64.5576 to 64.6224 | 6 | none |
| hold_rising rise_constraint | 40 by 40 ps | 1.762, 1.775 (1.007) | NM19 0.0445 to 0.0682; NM6 0.1088 to 0.1283; NM18 0.0825 to 0.0753 | 0 | none |
| hold_rising rise_constraint | 320 by 40 ps | 6.972, 6.974 (1.000) | NM2 42.0849 to 41.8471; NM19 0.1951 to 0.2972; NM6 0.5678 to 0.6608 | 3 | none |
| hold_rising fall_constraint | 5 by 5 ps | 0.980, 0.985 (1.004) | NM13 0.3903 to 0.3387; NM5 0.0091 to 0.0343; NM18 0.0984 to 0.1131 | 0 | none |
| hold_rising fall_constraint | 5 by 320 ps | 8.881, 8.924 (1.005) | NM0 74.0225 to 74.8834; NM13 2.1960 to 1.9610; NM5 0.0214 to 0.0777 | 3 | none |
| hold_rising fall_constraint | 320 by 5 ps | 7.998, 8.014 (1.002) | NM13 2.5683 to 1.6397; NM5 0.2703 to 1.1047; NM18 4.0226 to 4.4274 | 20 | NM13 threshold_voltage squared +0.197 to +0.148; NM13 threshold_voltage with NM14 threshold_voltage -0.187 to -0.148; NM13 threshold_voltage with NM18 threshold_voltage +0.104 to +0.059; NM13 threshold_voltage with NM19 threshold_voltage -0.058 to -0.126; NM18 threshold_voltage with NM4 threshold_voltage +0.045 to +0.117; NM18 threshold_voltage with NM5 threshold_voltage +0.000 to +0.237; NM19 threshold_voltage squared -0.132 to +0.029; NM19 threshold_voltage with NM2 threshold_voltage +0.109 to +0.148; NM2 threshold_voltage squared +0.193 to +0.116; NM2 threshold_voltage with NM4 threshold_voltage -0.079 to -0.142; NM5 threshold_voltage squared +0.000 to +0.372 |
| hold_rising fall_constraint | 320 by 320 ps | 12.126, 12.319 (1.016) | NM0 62.3048 to 66.7647; NM13 9.0678 to 6.4225; NM18 3.1744 to 4.5415 | 11 | NM0 threshold_voltage with NM12 threshold_voltage +0.165 to +0.000; NM0 threshold_voltage with NM19 threshold_voltage +0.022 to +0.105; NM12 threshold_voltage squared +0.220 to +0.000; NM13 threshold_voltage with NM19 threshold_voltage -0.007 to -0.120; NM18 threshold_voltage squared +0.204 to +0.276; NM18 threshold_voltage with NM5 threshold_voltage +0.000 to +0.189; NM19 threshold_voltage squared -0.153 to +0.108; NM5 threshold_voltage squared +0.000 to +0.338 |
| hold_rising fall_constraint | 40 by 40 ps | 2.095, 2.109 (1.007) | NM13 0.6211 to 0.4892; NM5 0.0354 to 0.1269; NM18 0.2992 to 0.3572 | 0 | none |
| hold_rising fall_constraint | 320 by 40 ps | 8.540, 8.676 (1.016) | NM5 0.4431 to 1.8375; NM13 3.0886 to 1.9877; NM18 4.7643 to 5.7198 | 21 | NM13 threshold_voltage squared +0.193 to +0.122; NM13 threshold_voltage with NM18 threshold_voltage +0.129 to +0.091; NM13 threshold_voltage with NM2 threshold_voltage -0.194 to +0.000; NM14 threshold_voltage squared +0.130 to +0.215; NM14 threshold_voltage with NM18 threshold_voltage -0.231 to -0.290; NM14 threshold_voltage with NM2 threshold_voltage +0.223 to +0.000; NM14 threshold_voltage with NM5 threshold_voltage +0.000 to -0.151; NM18 threshold_voltage squared +0.233 to +0.357; NM18 threshold_voltage with NM2 threshold_voltage -0.252 to +0.000; NM18 threshold_voltage with NM4 threshold_voltage +0.053 to +0.108; NM18 threshold_voltage with NM5 threshold_voltage +0.000 to +0.255; NM19 threshold_voltage squared -0.150 to +0.024; NM19 threshold_voltage with NM2 threshold_voltage +0.122 to +0.000; NM2 threshold_voltage squared +0.187 to +0.000; NM2 threshold_voltage with NM4 threshold_voltage -0.138 to +0.000; NM4 threshold_voltage squared +0.091 to +0.154; NM5 threshold_voltage squared +0.000 to +0.428 |

## Screening misses

A screening miss is a dropped pair holding at least 1 % of the full variance at its point. The list covers the compared points of this study.

| arc | table | point | transistor | parameter | share | screened against full |
|---|---|---|---|---|---|---|
| CLK_QN | rise_transition | 5 ps 0.72 fF | NM7 | fin_thickness | 1.21 % | -0.81 % |
| CLK_QN | rise_transition | 320 ps 0.72 fF | NM7 | fin_thickness | 1.21 % | -0.89 % |

## Misses of the bounds

- constraint: setup_rising rise_constraint at 5 by 5 ps: second-order (fitted8) sigma +5.42 % from the first-order one, over 1 %
- constraint: setup_rising rise_constraint at 40 by 40 ps: second-order (fitted8) sigma +2.53 % from the first-order one, over 1 %
- constraint: setup_rising fall_constraint at 5 by 5 ps: second-order (fitted8) sigma +1.83 % from the first-order one, over 1 %
- constraint: setup_rising fall_constraint at 40 by 40 ps: second-order (fitted8) sigma +3.55 % from the first-order one, over 1 %
- constraint: hold_rising rise_constraint at 5 by 5 ps: second-order (fitted8) sigma +1.81 % from the first-order one, over 1 %
- constraint: hold_rising fall_constraint at 5 by 5 ps: second-order (fitted8) sigma +3.66 % from the first-order one, over 1 %
- constraint: hold_rising fall_constraint at 320 by 5 ps: second-order (fitted8) playback error 2.616 ps over 2.000 ps
- constraint: hold_rising fall_constraint at 320 by 5 ps: second-order (fitted8) sigma +3.20 % from the first-order one, over 1 %
- constraint: hold_rising fall_constraint at 320 by 40 ps: second-order (fitted8) playback error 2.807 ps over 2.000 ps

![errors](study_tt_DFFHQNx2_ASAP7_75t_R_errors.png)
