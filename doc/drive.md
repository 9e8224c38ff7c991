# DFFHQNx2 against DFFHQNx1

DFFHQNx2_ASAP7_75t_R is DFFHQNx1_ASAP7_75t_R with the output stage doubled. In the kit's extracted netlists the x2 cell has 26 transistors: the same eleven nmos devices M0 to M10 at the same places, two 3-fin output nmos (M11 and M12) where x1 has one (M11), and the pmos devices renumbered by one (x1 M12 to M22 are x2 M13 to M23) with two 3-fin output pmos (M24 and M25) where x1 has M23. The storage nodes that the testbenches set (N_M5_g, N_M6_g, N_M9_g, N_M10_g) keep their names, so cells/DFFHQNx2_ASAP7_75t_R.toml differs from the x1 description only in its name and in naming x1 as the sibling that its study compares with.

## CLK to QN sigma side by side

The study report of DFFHQNx2 (reports/study_tt_DFFHQNx2_ASAP7_75t_R.md, section "Against DFFHQNx1_ASAP7_75t_R") puts the two cells' screened, full and Monte Carlo sigma at the five compared points side by side. The figures below are from the full-method rows at those points, which `evalsigma characterize` ran for both cells and the study read back.

At 46.08 fF the x2 sigma is 0.36 to 0.84 of the x1 sigma (screened), as a doubled output stage should give: at 5 ps the x1 cell_rise is 85 % one parameter, the threshold voltage of its output pmos NM23 (-8.81 ps a sigma), and the x2 cell splits that between NM24 and NM25 (-2.54 ps a sigma each, 34 % of the variance each), on a delay of 159 ps against 240 ps.

At 0.72 fF the two cells are close, and x2 is the larger at some tables, by up to 9.5 % screened (cell_rise at 5 ps 0.72 fF). These are the points where the internal stages set the delay. The slave latch's inverter (M7 and x1 M19, x2 M20) now drives the gates of two output devices of each kind, so the x2 delay at the smallest load is longer (cell_rise 52.76 against 48.91 ps, cell_fall 56.64 against 48.20 ps at 5 ps), and the threshold voltage of those two devices weighs more: NM7 -1.21 against -0.94 ps a sigma in cell_rise, the slave pmos -2.05 against -1.94 in cell_fall. At 320 ps and 0.72 fF both cells are 84 to 90 % the threshold voltage of the clock input device NM0, with the same coefficient in both (-8.68 ps a sigma in cell_rise), so their sigma differs by under 1 % in the delay tables.

## Setup and hold

The full-method constraint sigma of x2 lies within 2 % of the x1 figure at 19 of the 20 compared points (the two study CSVs side by side), because the constraint is set in the master latch and the clock stage, which the two cells share. The exception is setup with D rising at 5 by 5 ps, 1.281 against 1.417 ps. The study leaves all four constraint sigma tables of x2 out of the library, for the reasons that hold for x1: the playback of the linear model misses at the 320 ps points, and at 5 by 5 ps the charge screen drops the threshold voltage of NM19 (the x1 NM18) in hold with D rising, 9.58 % of the full variance.
