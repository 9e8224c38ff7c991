# Second-order constraint model

At slow data slews a setup or hold constraint is not linear in the parameters, so the constraint model carries second-order terms in the pairs (a transistor and a parameter) of largest |C s|. With P in sigma units the model is

    t = t0 + sum C P + 1/2 sum H_ab P_a P_b

Six candidates for these terms were built at the nine scored points of DFFHQNx1 at TT. The rule of the study picks the cheapest candidate that plays back within the limit at each scored point, as long as it costs fewer runs than the Monte Carlo there. It picked fitted8, which was then built at the compared constraint points of DFFHQNx1, DFFHQNx2, DHLx1 and DLLx1. The six candidates are leaving the code, and we keep their last figures here.

## The old candidates

The searched candidates take H_aa from direct searches at plus and minus 2 sigma of pair a, and H_ab from one more search with both pairs at plus 2 sigma. The two fitted candidates share 90 designed runs at a spread of 1.5 sigma, drawn from a seed of their own. Each search and designed run stops at 0.01 ps, and t0 is searched once more at that tolerance. No term reads a Monte Carlo sample. The searches a point below are those at the scored points of DFFHQNx1, t0 included.

| candidate | terms | how the terms are found | searches a point |
|---|---|---|---|
| top8 | diagonal and mixed terms among the 8 pairs of largest \|C s\| | direct searches | 45 |
| top12 | diagonal and mixed terms among the 12 pairs of largest \|C s\| | direct searches | 91 |
| threshold_kept | diagonal and mixed terms among the threshold voltages of every kept transistor | direct searches | 78 to 190, with the kept transistors |
| diagonal_kept | the diagonal of every kept pair and of the 8 pairs of largest \|C s\|, with mixed terms among those 8 | direct searches | 81 to 127, with the kept pairs |
| fitted8 | a quadratic surface in the 8 pairs of largest \|C s\| (45 unknowns) | least squares on the 90 designed runs | 91 |
| held8 | the constant and the second-order terms of the 8 pairs of largest \|C s\| (37 unknowns), with the first-order terms held at the full method's C s | least squares on the designed runs of fitted8 | the 91 of fitted8 |

## The figures

The figures below are copied from the committed study reports named with each table and were not rerun. The worst error is the largest playback error of the model over the 200 Monte Carlo samples of the point, marked pass or MISS against the limit of 5 % or 2 ps, whichever is larger. The sigma of a model is sqrt(sum (C s)^2 + tr(H^2) / 2), and its difference from the first-order full sigma is given in parentheses. Runs count all runs of the candidate's searches as it would need them alone, with the searches in parentheses. The candidates share many searches, and a sum over candidates overstates the work.

### DFFHQNx1 at TT

`evalsigma study --corner tt --cell DFFHQNx1_ASAP7_75t_R --workers 8` ran at b8e8b97, before the second-order code, and took 7 419 s of wall time and simulated 37 979 runs. Three side jobs shared the eight cores with it and wrote into the same point store, among them the candidates at the scored points and the chosen model at the compared points (Budget, section Second-order constraint model of DFFHQNx1 at TT). The study at c9aa7f4 read all runs back from the point store in 118 s on 6 workers. The study at 7ebe324 read the second-order terms back from the store as well (Budget, section Constraint sigma of DFFHQNx1 with the two-sided screen). At the 24 compared constraint points the chosen model took 14 184 runs. The count of candidate runs in Budget is that of the report written at c9aa7f4, and for threshold_kept and diagonal_kept it is lower than the count below (at most 870 and 588 runs a point).

Only fitted8 played back within the limit at all nine scored points. The four searched candidates missed at hold_rising fall_constraint, 320 by 320 ps, and held8 missed there and at 320 by 5 ps. The report prints the limit for fitted8 only, and the limit of the other candidates is taken from reports/study_tt_DFFHQNx1_ASAP7_75t_R_second_order.csv. The rows of fitted8 at the 15 other compared constraint points are left out. They are in the same CSV and in the study report of DFFHQNx1 at TT, section The chosen model (fitted8) at every compared point.

Made by `evalsigma study --corner tt --cell DFFHQNx1_ASAP7_75t_R` at commit 7ebe324 (the study report of DFFHQNx1 at TT, section Every candidate at the scored points).

| arc | point | candidate | worst error (ps) | limit (ps) | sigma in ps (against first order) | runs (searches) |
|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 320 by 5 ps | top8 | 0.382 pass | 2.173 | 7.338 (+0.15 %) | 236 (45) |
| setup_rising rise_constraint | 320 by 5 ps | top12 | 0.441 pass | 2.000 | 7.338 (+0.15 %) | 478 (91) |
| setup_rising rise_constraint | 320 by 5 ps | threshold_kept | 0.520 pass | 2.335 | 7.338 (+0.15 %) | 804 (153) |
| setup_rising rise_constraint | 320 by 5 ps | diagonal_kept | 0.366 pass | 2.173 | 7.338 (+0.15 %) | 648 (127) |
| setup_rising rise_constraint | 320 by 5 ps | fitted8 | 0.443 pass | 2.420 | 7.332 (+0.07 %) | 559 (91) |
| setup_rising rise_constraint | 320 by 5 ps | held8 | 0.434 pass | 2.335 | 7.337 (+0.13 %) | 559 (91) |
| setup_rising fall_constraint | 320 by 320 ps | top8 | 1.837 pass | 2.000 | 12.327 (+0.08 %) | 266 (45) |
| setup_rising fall_constraint | 320 by 320 ps | top12 | 1.894 pass | 2.000 | 12.328 (+0.09 %) | 519 (91) |
| setup_rising fall_constraint | 320 by 320 ps | threshold_kept | 1.480 pass | 2.000 | 12.328 (+0.09 %) | 756 (136) |
| setup_rising fall_constraint | 320 by 320 ps | diagonal_kept | 1.896 pass | 2.000 | 12.327 (+0.09 %) | 636 (119) |
| setup_rising fall_constraint | 320 by 320 ps | fitted8 | 1.564 pass | 2.000 | 12.387 (+0.57 %) | 652 (91) |
| setup_rising fall_constraint | 320 by 320 ps | held8 | 1.841 pass | 2.000 | 12.328 (+0.09 %) | 652 (91) |
| setup_rising fall_constraint | 320 by 40 ps | top8 | 0.502 pass | 2.000 | 7.193 (+0.10 %) | 237 (45) |
| setup_rising fall_constraint | 320 by 40 ps | top12 | 0.384 pass | 2.000 | 7.194 (+0.11 %) | 474 (91) |
| setup_rising fall_constraint | 320 by 40 ps | threshold_kept | 0.442 pass | 2.000 | 7.194 (+0.11 %) | 708 (136) |
| setup_rising fall_constraint | 320 by 40 ps | diagonal_kept | 0.462 pass | 2.000 | 7.193 (+0.10 %) | 610 (119) |
| setup_rising fall_constraint | 320 by 40 ps | fitted8 | 0.586 pass | 2.000 | 7.224 (+0.53 %) | 539 (91) |
| setup_rising fall_constraint | 320 by 40 ps | held8 | 0.473 pass | 2.000 | 7.194 (+0.11 %) | 539 (91) |
| hold_rising rise_constraint | 320 by 5 ps | top8 | 0.432 pass | 2.000 | 6.893 (+0.09 %) | 253 (45) |
| hold_rising rise_constraint | 320 by 5 ps | top12 | 0.373 pass | 2.000 | 6.893 (+0.09 %) | 493 (91) |
| hold_rising rise_constraint | 320 by 5 ps | threshold_kept | 0.619 pass | 2.000 | 6.893 (+0.09 %) | 994 (190) |
| hold_rising rise_constraint | 320 by 5 ps | diagonal_kept | 0.454 pass | 2.000 | 6.893 (+0.09 %) | 554 (105) |
| hold_rising rise_constraint | 320 by 5 ps | fitted8 | 0.353 pass | 2.000 | 6.904 (+0.25 %) | 599 (91) |
| hold_rising rise_constraint | 320 by 5 ps | held8 | 0.349 pass | 2.000 | 6.893 (+0.10 %) | 599 (91) |
| hold_rising rise_constraint | 320 by 320 ps | top8 | 0.798 pass | 2.000 | 10.825 (+0.09 %) | 298 (45) |
| hold_rising rise_constraint | 320 by 320 ps | top12 | 0.750 pass | 2.000 | 10.826 (+0.10 %) | 555 (91) |
| hold_rising rise_constraint | 320 by 320 ps | threshold_kept | 0.746 pass | 2.000 | 10.826 (+0.10 %) | 1063 (190) |
| hold_rising rise_constraint | 320 by 320 ps | diagonal_kept | 0.674 pass | 2.000 | 10.826 (+0.09 %) | 559 (101) |
| hold_rising rise_constraint | 320 by 320 ps | fitted8 | 0.566 pass | 2.000 | 10.836 (+0.19 %) | 787 (91) |
| hold_rising rise_constraint | 320 by 320 ps | held8 | 0.705 pass | 2.000 | 10.826 (+0.10 %) | 787 (91) |
| hold_rising fall_constraint | 320 by 5 ps | top8 | 1.794 pass | 2.000 | 8.028 (+0.38 %) | 237 (45) |
| hold_rising fall_constraint | 320 by 5 ps | top12 | 1.755 pass | 2.000 | 8.030 (+0.40 %) | 476 (91) |
| hold_rising fall_constraint | 320 by 5 ps | threshold_kept | 1.729 pass | 2.000 | 8.030 (+0.41 %) | 555 (105) |
| hold_rising fall_constraint | 320 by 5 ps | diagonal_kept | 1.571 pass | 2.000 | 8.029 (+0.39 %) | 432 (83) |
| hold_rising fall_constraint | 320 by 5 ps | fitted8 | 1.519 pass | 2.000 | 8.143 (+1.82 %) | 522 (91) |
| hold_rising fall_constraint | 320 by 5 ps | held8 | 2.127 MISS | 2.000 | 8.020 (+0.28 %) | 522 (91) |
| hold_rising fall_constraint | 320 by 320 ps | top8 | 2.228 MISS | 2.000 | 12.136 (+0.09 %) | 253 (45) |
| hold_rising fall_constraint | 320 by 320 ps | top12 | 2.034 MISS | 2.000 | 12.138 (+0.10 %) | 496 (91) |
| hold_rising fall_constraint | 320 by 320 ps | threshold_kept | 2.228 MISS | 2.000 | 12.137 (+0.10 %) | 425 (78) |
| hold_rising fall_constraint | 320 by 320 ps | diagonal_kept | 2.032 MISS | 2.000 | 12.137 (+0.09 %) | 506 (95) |
| hold_rising fall_constraint | 320 by 320 ps | fitted8 | 1.627 pass | 2.000 | 12.035 (-0.75 %) | 584 (91) |
| hold_rising fall_constraint | 320 by 320 ps | held8 | 2.374 MISS | 2.000 | 12.134 (+0.07 %) | 584 (91) |
| hold_rising fall_constraint | 40 by 40 ps | top8 | 0.418 pass | 2.000 | 2.097 (+0.07 %) | 229 (45) |
| hold_rising fall_constraint | 40 by 40 ps | top12 | 0.403 pass | 2.000 | 2.097 (+0.09 %) | 463 (91) |
| hold_rising fall_constraint | 40 by 40 ps | threshold_kept | 0.444 pass | 2.000 | 2.097 (+0.10 %) | 396 (78) |
| hold_rising fall_constraint | 40 by 40 ps | diagonal_kept | 0.424 pass | 2.000 | 2.097 (+0.09 %) | 483 (95) |
| hold_rising fall_constraint | 40 by 40 ps | fitted8 | 0.359 pass | 2.000 | 2.105 (+0.45 %) | 475 (91) |
| hold_rising fall_constraint | 40 by 40 ps | held8 | 0.396 pass | 2.000 | 2.097 (+0.09 %) | 475 (91) |
| hold_rising fall_constraint | 320 by 40 ps | top8 | 1.865 pass | 2.000 | 8.576 (+0.41 %) | 241 (45) |
| hold_rising fall_constraint | 320 by 40 ps | top12 | 0.805 pass | 2.000 | 8.579 (+0.45 %) | 483 (91) |
| hold_rising fall_constraint | 320 by 40 ps | threshold_kept | 0.899 pass | 2.000 | 8.579 (+0.46 %) | 558 (105) |
| hold_rising fall_constraint | 320 by 40 ps | diagonal_kept | 1.226 pass | 2.000 | 8.577 (+0.43 %) | 427 (81) |
| hold_rising fall_constraint | 320 by 40 ps | fitted8 | 1.714 pass | 2.000 | 8.604 (+0.74 %) | 553 (91) |
| hold_rising fall_constraint | 320 by 40 ps | held8 | 1.733 pass | 2.000 | 8.567 (+0.31 %) | 553 (91) |

### DFFHQNx2 at TT

Only fitted8 was built on DFFHQNx2, DHLx1 and DLLx1, at all 24 compared constraint points. On DFFHQNx2 it missed the limit at two points.

Made by `evalsigma study --corner tt --cell DFFHQNx2_ASAP7_75t_R` at commit c28d290 (the study report of DFFHQNx2 at TT, section The chosen model (fitted8) at every compared point).

| arc | point | worst error (ps) | limit (ps) | sigma in ps (against first order) | runs (searches) |
|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 0.457 pass | 2.000 | 1.362 (+5.42 %) | 498 (91) |
| setup_rising rise_constraint | 5 by 320 ps | 0.649 pass | 2.000 | 8.779 (+0.40 %) | 761 (91) |
| setup_rising rise_constraint | 320 by 5 ps | 0.733 pass | 2.047 | 7.315 (+0.14 %) | 565 (91) |
| setup_rising rise_constraint | 320 by 320 ps | 0.508 pass | 2.000 | 11.128 (+0.05 %) | 732 (91) |
| setup_rising rise_constraint | 40 by 40 ps | 0.501 pass | 2.000 | 1.936 (+2.53 %) | 559 (91) |
| setup_rising rise_constraint | 320 by 40 ps | 0.941 pass | 2.375 | 7.366 (+0.22 %) | 596 (91) |
| setup_rising fall_constraint | 5 by 5 ps | 0.489 pass | 2.000 | 2.031 (+1.83 %) | 511 (91) |
| setup_rising fall_constraint | 5 by 320 ps | 0.494 pass | 2.000 | 9.365 (+0.22 %) | 648 (91) |
| setup_rising fall_constraint | 320 by 5 ps | 0.309 pass | 2.000 | 7.114 (+0.55 %) | 537 (91) |
| setup_rising fall_constraint | 320 by 320 ps | 0.928 pass | 2.000 | 12.357 (+0.67 %) | 592 (91) |
| setup_rising fall_constraint | 40 by 40 ps | 0.378 pass | 2.000 | 2.449 (+3.55 %) | 509 (91) |
| setup_rising fall_constraint | 320 by 40 ps | 0.518 pass | 2.000 | 7.235 (+0.49 %) | 538 (91) |
| hold_rising rise_constraint | 5 by 5 ps | 0.132 pass | 2.000 | 0.532 (+1.81 %) | 618 (91) |
| hold_rising rise_constraint | 5 by 320 ps | 0.698 pass | 2.000 | 8.649 (+0.25 %) | 785 (91) |
| hold_rising rise_constraint | 320 by 5 ps | 0.530 pass | 2.045 | 6.896 (+0.16 %) | 612 (91) |
| hold_rising rise_constraint | 320 by 320 ps | 0.636 pass | 2.000 | 10.867 (+0.42 %) | 820 (91) |
| hold_rising rise_constraint | 40 by 40 ps | 0.185 pass | 2.000 | 1.773 (-0.13 %) | 589 (91) |
| hold_rising rise_constraint | 320 by 40 ps | 0.492 pass | 2.000 | 6.995 (+0.30 %) | 622 (91) |
| hold_rising fall_constraint | 5 by 5 ps | 0.308 pass | 2.000 | 1.021 (+3.66 %) | 467 (91) |
| hold_rising fall_constraint | 5 by 320 ps | 0.400 pass | 2.000 | 8.926 (+0.02 %) | 646 (91) |
| hold_rising fall_constraint | 320 by 5 ps | 2.616 MISS | 2.000 | 8.270 (+3.20 %) | 579 (91) |
| hold_rising fall_constraint | 320 by 320 ps | 1.717 pass | 2.000 | 12.351 (+0.26 %) | 601 (91) |
| hold_rising fall_constraint | 40 by 40 ps | 0.391 pass | 2.000 | 2.119 (+0.46 %) | 490 (91) |
| hold_rising fall_constraint | 320 by 40 ps | 2.807 MISS | 2.000 | 8.753 (+0.88 %) | 525 (91) |

### DHLx1 at TT

The chosen model missed the limit at five points, all on setup with the clock falling.

Made by `evalsigma study --corner tt --cell DHLx1_ASAP7_75t_R` at commit 3994bba (the study report of DHLx1 at TT, section The chosen model (fitted8) at every compared point).

| arc | point | worst error (ps) | limit (ps) | sigma in ps (against first order) | runs (searches) |
|---|---|---|---|---|---|
| setup_falling rise_constraint | 5 by 5 ps | 0.676 pass | 2.000 | 0.917 (+10.74 %) | 601 (91) |
| setup_falling rise_constraint | 5 by 320 ps | 0.246 pass | 2.000 | 8.491 (+0.21 %) | 640 (91) |
| setup_falling rise_constraint | 320 by 5 ps | 4.599 MISS | 2.641 | 7.101 (+0.04 %) | 719 (91) |
| setup_falling rise_constraint | 320 by 320 ps | 7.016 MISS | 2.000 | 11.535 (+0.18 %) | 757 (91) |
| setup_falling rise_constraint | 40 by 40 ps | 1.190 pass | 2.000 | 1.772 (+0.51 %) | 557 (91) |
| setup_falling rise_constraint | 320 by 40 ps | 3.903 MISS | 2.000 | 7.255 (+0.55 %) | 734 (91) |
| setup_falling fall_constraint | 5 by 5 ps | 0.911 pass | 2.000 | 1.173 (-14.14 %) | 921 (91) |
| setup_falling fall_constraint | 5 by 320 ps | 0.834 pass | 2.000 | 7.540 (+2.41 %) | 489 (91) |
| setup_falling fall_constraint | 320 by 5 ps | 1.308 pass | 2.252 | 7.091 (-2.24 %) | 1090 (91) |
| setup_falling fall_constraint | 320 by 320 ps | 5.325 MISS | 2.000 | 10.297 (-0.20 %) | 1073 (91) |
| setup_falling fall_constraint | 40 by 40 ps | 1.208 pass | 2.000 | 1.776 (-2.54 %) | 837 (91) |
| setup_falling fall_constraint | 320 by 40 ps | 2.369 MISS | 2.000 | 7.180 (-1.72 %) | 1052 (91) |
| hold_falling rise_constraint | 5 by 5 ps | 0.139 pass | 2.000 | 0.862 (+3.57 %) | 519 (91) |
| hold_falling rise_constraint | 5 by 320 ps | 0.402 pass | 2.520 | 8.569 (+0.09 %) | 717 (91) |
| hold_falling rise_constraint | 320 by 5 ps | 0.390 pass | 2.000 | 7.456 (+0.26 %) | 561 (91) |
| hold_falling rise_constraint | 320 by 320 ps | 1.006 pass | 2.000 | 11.697 (+0.21 %) | 627 (91) |
| hold_falling rise_constraint | 40 by 40 ps | 0.181 pass | 2.000 | 1.801 (+0.28 %) | 516 (91) |
| hold_falling rise_constraint | 320 by 40 ps | 0.172 pass | 2.000 | 7.545 (+0.44 %) | 577 (91) |
| hold_falling fall_constraint | 5 by 5 ps | 0.117 pass | 2.000 | 0.753 (+0.95 %) | 457 (91) |
| hold_falling fall_constraint | 5 by 320 ps | 0.471 pass | 2.000 | 8.113 (+0.51 %) | 620 (91) |
| hold_falling fall_constraint | 320 by 5 ps | 0.315 pass | 2.253 | 6.765 (+0.29 %) | 567 (91) |
| hold_falling fall_constraint | 320 by 320 ps | 0.665 pass | 2.000 | 10.331 (+0.46 %) | 586 (91) |
| hold_falling fall_constraint | 40 by 40 ps | 0.121 pass | 2.000 | 1.753 (+0.36 %) | 478 (91) |
| hold_falling fall_constraint | 320 by 40 ps | 0.320 pass | 2.000 | 6.846 (+0.33 %) | 575 (91) |

### DLLx1 at TT

The chosen model missed the limit at five points, all on setup with the clock rising. This invocation simulated no run and read all runs from the point store.

Made by `evalsigma study --corner tt --cell DLLx1_ASAP7_75t_R` at commit fa68f8e (the study report of DLLx1 at TT, section The chosen model (fitted8) at every compared point).

| arc | point | worst error (ps) | limit (ps) | sigma in ps (against first order) | runs (searches) |
|---|---|---|---|---|---|
| setup_rising rise_constraint | 5 by 5 ps | 0.980 pass | 2.000 | 0.770 (+0.53 %) | 936 (91) |
| setup_rising rise_constraint | 5 by 320 ps | 0.779 pass | 2.000 | 7.929 (+0.50 %) | 491 (91) |
| setup_rising rise_constraint | 320 by 5 ps | 1.273 pass | 2.040 | 7.356 (+0.04 %) | 1187 (91) |
| setup_rising rise_constraint | 320 by 320 ps | 7.417 MISS | 2.000 | 10.706 (+0.57 %) | 852 (91) |
| setup_rising rise_constraint | 40 by 40 ps | 0.885 pass | 2.000 | 1.651 (+1.27 %) | 761 (91) |
| setup_rising rise_constraint | 320 by 40 ps | 2.347 MISS | 2.000 | 7.425 (+0.05 %) | 1175 (91) |
| setup_rising fall_constraint | 5 by 5 ps | 1.494 pass | 2.000 | 1.461 (+4.81 %) | 803 (91) |
| setup_rising fall_constraint | 5 by 320 ps | 2.218 MISS | 2.000 | 8.845 (+0.27 %) | 634 (91) |
| setup_rising fall_constraint | 320 by 5 ps | 3.628 MISS | 2.000 | 7.265 (-1.58 %) | 993 (91) |
| setup_rising fall_constraint | 320 by 320 ps | 3.315 MISS | 2.000 | 11.636 (-0.04 %) | 1021 (91) |
| setup_rising fall_constraint | 40 by 40 ps | 1.382 pass | 2.000 | 1.992 (-0.01 %) | 876 (91) |
| setup_rising fall_constraint | 320 by 40 ps | 1.553 pass | 2.000 | 7.340 (-2.16 %) | 947 (91) |
| hold_rising rise_constraint | 5 by 5 ps | 0.069 pass | 2.000 | 0.538 (+0.89 %) | 463 (91) |
| hold_rising rise_constraint | 5 by 320 ps | 0.321 pass | 2.000 | 8.507 (+0.49 %) | 647 (91) |
| hold_rising rise_constraint | 320 by 5 ps | 0.197 pass | 2.000 | 7.209 (+0.23 %) | 562 (91) |
| hold_rising rise_constraint | 320 by 320 ps | 0.525 pass | 2.000 | 10.942 (+0.21 %) | 608 (91) |
| hold_rising rise_constraint | 40 by 40 ps | 0.084 pass | 2.000 | 1.691 (-0.45 %) | 482 (91) |
| hold_rising rise_constraint | 320 by 40 ps | 0.260 pass | 2.000 | 7.295 (+0.12 %) | 578 (91) |
| hold_rising fall_constraint | 5 by 5 ps | 0.129 pass | 2.000 | 0.881 (+1.22 %) | 463 (91) |
| hold_rising fall_constraint | 5 by 320 ps | 0.683 pass | 2.586 | 8.872 (+0.13 %) | 666 (91) |
| hold_rising fall_constraint | 320 by 5 ps | 0.823 pass | 2.068 | 7.004 (+0.28 %) | 551 (91) |
| hold_rising fall_constraint | 320 by 320 ps | 0.515 pass | 2.000 | 11.487 (+0.22 %) | 636 (91) |
| hold_rising fall_constraint | 40 by 40 ps | 0.120 pass | 2.000 | 1.836 (+0.14 %) | 477 (91) |
| hold_rising fall_constraint | 320 by 40 ps | 0.540 pass | 2.000 | 7.108 (+0.36 %) | 572 (91) |

## Why the candidates changed

The chosen model, fitted8, was picked on the same Monte Carlo samples that judge its playback, and the worst of 200 samples is a tail figure that moves from draw to draw. Its misses on DFFHQNx2, a cell it was not chosen on, were measured by a second route outside the project, and the study report of DFFHQNx2 at TT shows the same two. A second route outside the project also played fitted8 back on the samples of base seed 20261224, where its worst error on DFFHQNx1 at hold_rising fall_constraint, 320 by 40 ps, was 2.752 ps (evalsigma architecture, section Full sensitivity). No committed report holds that figure.

The candidates that replace them are quadratic surfaces in the top 4, 6, 8 and 12 pairs by |C s|, with designed runs at spreads of 1 and 1.5 sigma, and the surfaces in the top 8 and 12 pairs at spread 1 with the diagonal terms of every other pair whose |C s| reaches 0.1 ps. They are chosen on the samples of a scoring seed, and their figures go into the study report of DFFHQNx1 at TT once its study has run with them.
