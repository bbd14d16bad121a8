* a cell in the form signoff extract writes it: devices, wiring resistors and capacitors
.subckt tiny IN OUT VDDH VSS
X0 OUT IN__n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.32 pd=2.8 as=0.32 ps=2.8 w=1.13 l=0.5
X1 OUT IN__n1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 ad=0.85 pd=6.5 as=0.85 ps=6.5 w=2.98 l=0.5
Rw0 IN IN__n1 588.539
Rw1 OUT OUT__n2 1.15915
Cw0 IN__n1 VSS 7.27708e-16
Cw1 OUT VDDH 5.1725e-18
.ends tiny
