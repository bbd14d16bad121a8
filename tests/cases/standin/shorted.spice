* hand.spice with a resistor from VSS to VDDH (line 9).
.subckt hand IN OUT VDDL VDDH VSS
X0 OUT__a_10_20t0 IN__label0xt0 VSS__label4xt1 VSS__label4xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X1 OUT__a_10_20t1 IN__label0xt1 VDDH__label3xt0 VDDH__label3xt1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X2 inb IN VDDL__label2xt0 VDDL sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.15
Rw0 VSS VSS__label4xn0 1.5
Rw1 VSS__label4xn0 VSS__label4xt1 20.0
Rw2 VSS__label4xn0 VSS__label4xt2 30.0
Rw3 VSS__label4xt1 VDDH__label3xt1 100
Rw4 VSS__label4xt2 VSS__label4xt1 250
Rw5 VDDH VDDH__label3xt0 2.5
Rw6 VDDH VDDH__label3xt1 12
Rw7 VDDH__label3xt0 VDDH__label3xt1
+ 40.5
Rw8 VDDH__label3xt1 VDDH__label3xn7 1k
Rw9 VDDL VDDL__label2xt0 3.2
Rw10 OUT__a_10_20t0 OUT__a_10_20t1 5
Rw11 IN__label0xt0 IN 7
Cw0 VSS__label4xn0 VDDH__label3xt0 1.5e-16
Cw1 VSS__label4xt1 VSS 2e-17
Cw2 OUT__a_10_20t0 VSS 1e-15
Cw3 VDDL__label2xt0 VSS 3e-17
Cw4 IN VDDH__label3xt1 2e-17
Cw5 OUT VDDH 5f
Cw6 VSS__label4xt2 IN__label0xt1 1e-17
Cw7 inb IN 4e-17
.ends hand
