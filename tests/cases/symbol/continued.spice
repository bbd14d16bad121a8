* ports continued on a second line, in the cell's order
.SUBCKT continued IN OUT
+ VDDL VDDH VSS
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ENDS continued
