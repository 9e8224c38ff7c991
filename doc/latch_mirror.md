# DLLx1 against DHLx1

DLLx1_ASAP7_75t_R is transparent while CLK is low and DHLx1_ASAP7_75t_R while CLK is high. In the kit's extracted netlists the two cells have the same 16 devices under the same names and fin counts, and the same nets but for the gates of four clocked devices. In both, CLK drives an inverter (M0 and M8) whose output, called CLKN here, drives a second inverter (M1 and M9), whose output is called CLKB. D drives the input inverter M2 and M10, which reaches the storage node (the gate of the output inverter M7 and M15) through the clocked nmos M3 and the clocked pmos M11; the feedback inverter M6 and M14 holds the node through the clocked nmos M4 and pmos M12.

| clocked device | DHLx1 gate | DLLx1 gate |
|---|---|---|
| M3, input nmos, pulls the storage node low (Q rises) | CLKB | CLKN |
| M11, input pmos, pulls the storage node high (Q falls) | CLKN | CLKB |
| M4, feedback nmos | CLKN | CLKB |
| M12, feedback pmos | CLKB | CLKN |

So at the opening edge (CLK rising in DHLx1, falling in DLLx1) and at the closing edge, the input device of one D edge switches one inverter after CLK and that of the other D edge two inverters after CLK, and the two cells give these roles to opposite devices. Every difference of more than 10 % below follows from that exchange. The study report of DLLx1 (reports/study_tt_DLLx1_ASAP7_75t_R.md, section "Against DHLx1_ASAP7_75t_R, the mirror cell") sets every figure at the compared points side by side; the nominal figures below are read from the two committed records (liberty/tt/records/, written by `evalsigma characterize` at 7f37d30 for DHLx1 and 3994bba for DLLx1) at those points of their grids.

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
| hold_rising rise_constraint (D rising) | hold_falling fall_constraint | 4.08 ps (-36.79 against -40.87 ps at 320 by 5 ps) |
| hold_rising fall_constraint (D falling) | hold_falling rise_constraint | 14.97 ps (8.45 against 23.42 ps at 320 by 320 ps) |

The tables whose device closes second stay further apart: the second inverter of DLLx1 (M1, M9) switches the other way from that of DHLx1 at the closing edge (CLKB rises in DLLx1, where it falls in DHLx1), and the device that closes second is an nmos in DHLx1 and a pmos in DLLx1. This part of the difference has not been studied device by device.
