* made-up extracted inverter with resistors about the 10 milliohm floor
.subckt PM_FLOORx1_ASAP7_75t_R%A vss 5 1 2 3 4 6 7 8 9 10
r1 1 2 1e-05 $l=2e-09 $X=0.054 $Y=0.216 $X2=0.056 $Y2=0.216
r2 2 3 9.99M
r3 3 4 0.00999
r4 4 5 0.01
r5 5 6 10m
r6 6 7 0.01001
r7 7 8 10.01m
r8 8 9 0.0308642 $w=8.1e-08 $l=2.5e-09 $layer=N_src_drn $thickness=1e-09
+ $X=0.3953 $Y=0.0675 $X2=0.3925 $Y2=0.0675
r9 9 10 16.4967
c1 1 vss 0.00904225f $X=0.351 $Y=0.0675
.ends
.subckt FLOORx1_ASAP7_75t_R VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.189
x_PM_FLOORx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g N_A_1 N_A_2 N_A_3 N_A_4 N_A_5 N_A_6 N_A_7
+ PM_FLOORx1_ASAP7_75t_R%A
.ends
