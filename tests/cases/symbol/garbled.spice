* a .subckt line with a parameter among its ports
.subckt garbled IN OUT VDDL=1.8 VDDH VSS
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends garbled
