* devices and resistors, no capacitor
.subckt bare IN OUT VDDH VSS
X0 OUT__label1xt3 IN VDDH__label3xt7 VDDH__label3xt6 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
X1 OUT__label1xt1 IN VSS__label4xt2 VSS__label4xt2 sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=0.5
Rw0 OUT OUT__label1xt3 177.493
Rw1 OUT OUT__label1xt1 63.5907
.ends bare
