# DLLx1 against DHLx1

DLLx1_ASAP7_75t_R is transparent while CLK is low and DHLx1_ASAP7_75t_R while CLK is high. In the kit's extracted netlists the two cells have the same 16 devices under the same names and fin counts, and the same nets but for the gates of four clocked devices. In both, CLK drives an inverter (M0 and M8) whose output, called CLKN here, drives a second inverter (M1 and M9), whose output is called CLKB. D drives the input inverter M2 and M10, which reaches the storage node (the gate of the output inverter M7 and M15) through the clocked nmos M3 and the clocked pmos M11; the feedback inverter M6 and M14 holds the node through the clocked nmos M4 and pmos M12.

| clocked device | DHLx1 gate | DLLx1 gate |
|---|---|---|
| M3, input nmos, pulls the storage node low (Q rises) | CLKB | CLKN |
| M11, input pmos, pulls the storage node high (Q falls) | CLKN | CLKB |
| M4, feedback nmos | CLKN | CLKB |
| M12, feedback pmos | CLKB | CLKN |

So at the opening edge (CLK rising in DHLx1, falling in DLLx1) and at the closing edge, the input device of one D edge switches one inverter after CLK and that of the other D edge two inverters after CLK, and the two cells give these roles to opposite devices. The nominal differences of more than 10 % below follow from that exchange, and so do most of the sigma differences (Sigma, below). The study report of DLLx1 (reports/study_tt_DLLx1_ASAP7_75t_R.md, section "Against DHLx1_ASAP7_75t_R, the mirror cell") sets every figure at the compared points side by side; the nominal figures below are read from the two committed records (liberty/tt/records/, written by `evalsigma characterize` at 7f37d30 for DHLx1 and 3994bba for DLLx1) at those points of their grids.

## CLK to Q

Q rises when the opening edge lets M3 pull the storage node low. In DLLx1, M3 follows CLK through one inverter, in DHLx1 through two, so the DLLx1 cell_rise is the shorter: 29.46 against 36.96 ps at 5 ps 0.72 fF (-20.3 %) and 62.62 against 69.60 ps at 40 ps 5.76 fF (-10.0 %). Q falls when M11 pulls the node high; M11 follows CLK through two inverters in DLLx1 and one in DHLx1, so the DLLx1 cell_fall is the longer: 43.80 against 34.51 ps at 5 ps 0.72 fF (+26.9 %) and 74.56 against 64.98 ps at 40 ps 5.76 fF (+14.7 %). The extra inverter is 7.0 to 9.6 ps at these two points; at 46.08 fF the output stage's own delay of about 200 ps hides it, and at 320 ps of input slew the slow CLK ramp does (the differences at the other three compared points are 1.1 % to 8.5 %).

At 320 ps and 0.72 fF the output transition follows the gate of the clocked input device. The first inverter's output is a slower ramp than the second's, which sharpens it: the DLLx1 rise_transition is 14.14 against 12.58 ps (+12.4 %), because its M3 is driven by CLKN, and its fall_transition 11.82 against 13.01 ps (-9.1 %), because its M11 is driven by CLKB.

## D to Q

Along D to Q the latch is transparent and no clocked device switches; the path is the input inverter, the open input device and the output inverter, the same in both cells. The nominal delay and transition of the two cells lie within 0.4 % of each other at every compared point.

## Setup and hold

The closing edge is CLK falling in DHLx1 and CLK rising in DLLx1. In DHLx1 the input pmos M11 closes one inverter after CLK and M3 two inverters after it; in DLLx1 M3 closes first and M11 second. So the table of one D edge in one cell plays the role of the table of the other D edge in the other cell, and the tables of the same D edge differ by far more than 10 % at nearly every compared point (for example setup with D rising at 5 by 320 ps: DLLx1 22.21 ps, DHLx1 -47.33 ps). Set against the other D edge, the figures are close:

| DLLx1 table | DHLx1 table | largest difference at the six compared points |
|---|---|---|
| setup_rising rise_constraint (D rising, M3 closes first) | setup_falling fall_constraint | 6.91 ps (46.54 against 53.44 ps at 320 by 5 ps) |
| setup_rising fall_constraint (D falling, M11 closes second) | setup_falling rise_constraint | 17.35 ps (0.44 against -16.90 ps at 320 by 320 ps) |
| hold_rising rise_constraint (D rising) | hold_falling fall_constraint | 4.12 ps (-36.75 against -40.87 ps at 320 by 5 ps) |
| hold_rising fall_constraint (D falling) | hold_falling rise_constraint | 12.73 ps (10.82 against 23.55 ps at 320 by 320 ps) |

The tables whose device closes second stay further apart: the second inverter of DLLx1 (M1, M9) switches the other way from that of DHLx1 at the closing edge (CLKB rises in DLLx1, where it falls in DHLx1), and the device that closes second is an nmos in DHLx1 and a pmos in DLLx1. This part of the nominal difference has not been studied device by device.

## Sigma

The study's mirror section names, wherever a figure differs by more than 10 %, the three pairs whose full-method variance ((C s)^2) moved most between the two cells, with C s in ps per sigma; the figures below are read from it, and the reasons from the netlists above. M0 and M1 are the nmos and M8 and M9 the pmos of the two clock inverters. At CLK rising the first inverter's output CLKN falls through M0 and CLKB then rises through M9; at CLK falling CLKN rises through M8 and CLKB falls through M1. So the devices that time a clocked edge are M0 (and M9 for a device on CLKB) at a CLK rising edge and M8 (and M1) at a CLK falling edge, and the threshold voltage of each carries the variance of that edge.

CLK to Q, the opening edge (CLK rising in DHLx1, falling in DLLx1):

| table and point | full sigma, DHLx1 and DLLx1 | pairs whose variance moved most | reason |
|---|---|---|---|
| cell_fall, 5 ps 0.72 fF | 1.226 and 1.406 ps (+14.7 %) | NM1 threshold voltage +0.035 to -0.731, NM8 -0.002 to -0.562, NM0 -0.552 to -0.016 | Q falls when M11 opens. In DHLx1 its gate is CLKN, timed by M0 alone; in DLLx1 it is CLKB, timed by M8 and then M1, so two thresholds add their variance in place of one |
| rise_transition, 320 ps 0.72 fF | 0.411 and 0.479 ps (+16.5 %) | NM1 threshold voltage -0.001 to +0.203, NM15 -0.370 to -0.316, NM3 -0.059 to -0.187 | Q rises as M3 pulls the storage node low. In DLLx1, M3 is on CLKN, the slower ramp, and its partner M11 joins when CLKB falls through M1, so the node's fall, and with it the output edge, follows M3's and M1's thresholds more |
| fall_transition, 320 ps 0.72 fF | 0.283 and 0.351 ps (+24.0 %) | NM7 threshold voltage -0.192 to -0.282, NM9 -0.121 to +0.009, NM10 -0.050 to -0.078 | Q falls as M11 pulls the node high. In DLLx1, M11 is on CLKB, the sharper ramp, so the output nmos M7 sets more of the edge; in DHLx1 the partner M3 joins on CLKB through M9, which no device of DLLx1's edge does |

The control-variate estimate at 320 ps 0.72 fF is 0.444 ps for the DLLx1 rise_transition (95 %: 0.422 to 0.466 ps), with the full sigma 7.75 % over it, and 0.407 ps for the DHLx1 one (full sigma +0.95 %), so the two cells' estimates differ by 9.1 % where their full sigmas differ by 16.5 %, and part of that difference is the linear model's own at this small sigma. For fall_transition the estimates are 0.346 and 0.278 ps (full sigma +1.56 % and +1.95 %). CLK to Q cell_fall at 40 ps 5.76 fF differs by more than 10 % in its Monte Carlo sigma only (2.002 and 2.351 ps); the full sigma differs by 4.1 % (2.116 and 2.203 ps). The nominal-only rows (cell_rise at 5 ps 0.72 fF and 40 ps 5.76 fF) are set out under CLK to Q above. No D to Q figure differs by more than 10 %.

Setup and hold, the closing edge (CLK falling in DHLx1, rising in DLLx1). The mirror section sets each DLLx1 table beside the DHLx1 table of the same D edge, which plays the other role (Setup and hold above). At each of the eight points whose related (CLK) slew is 320 ps, the threshold voltages of NM8 and NM0, the two devices of the first clock inverter, are among the three pairs that moved most: the term is NM8's in DHLx1, whose closing edge CLKN rises through M8, and NM0's in DLLx1, whose CLKN falls through M0 (for example setup with D rising at 5 by 320 ps: NM8 +8.042 to -3.100, NM0 -2.056 to +6.750). The full sigma differs by more than 10 % at four of the 24 points:

| table and point | full sigma, DHLx1 and DLLx1 | pairs whose variance moved most | reason |
|---|---|---|---|
| setup, fall_constraint, 5 by 320 ps | 7.362 and 8.821 ps (+19.8 %) | NM0 threshold voltage -4.583 to +8.444, NM8 +5.188 to -1.651, NM11 -2.248 to -0.656 | the CLK ramp's first device, NM0 in DLLx1, carries a larger C s than NM8 does in DHLx1 |
| setup, fall_constraint, 320 by 320 ps | 10.318 and 11.641 ps (+12.8 %) | NM0 threshold voltage -3.110 to +8.684, NM8 +6.990 to -1.418, NM10 -6.025 to -6.801 | the same exchange of NM8 for NM0 |
| hold, rise_constraint, 5 by 5 ps | 0.829 and 0.533 ps (-35.7 %) | NM8 threshold voltage -0.550 to +0.024, NM1 -0.361 to -0.014, NM0 -0.010 to -0.225 | with D rising, M3 decides the hold. In DHLx1 it closes second, on CLKB, timed by M8 and then M1; in DLLx1 it closes first, on CLKN, timed by M0 alone |
| hold, fall_constraint, 320 by 320 ps | 10.299 and 11.495 ps (+11.6 %) | NM0 threshold voltage +3.046 to -8.639, NM8 -7.080 to +1.462, NM10 +5.945 to +6.868 | the exchange of NM8 for NM0 |

At seven more constraint points only the Monte Carlo sigma differs by more than 10 % (setup with D rising at 5 by 5, 320 by 5 and 320 by 320 ps, setup with D falling at 40 by 40 ps, hold with D rising at 5 by 320 ps and hold with D falling at 5 by 5 and 320 by 40 ps), while the full sigmas lie within 10 % of each other (at hold with D falling, 5 by 5 ps, 0.746 and 0.819 ps, +9.8 %); in each cell's study the full and screened sigma lie inside their own Monte Carlo interval, so those differences are the spread of two sets of 200 samples. Of the other constraint rows, setup with D falling at 320 by 5 ps differs in no figure by more than 10 %, and every other one in its nominal t0 only, which Setup and hold above explains.

The reasons in the tables follow from the largest moved terms and the netlists; no device of either cell was perturbed alone to confirm them, and why NM0 carries a larger C s at the closing edge of DLLx1 than NM8 does in DHLx1 has not been studied.

