* a netlist whose only .subckt is another cell's
.subckt ls18to33 IN OUT VDDL VDDH VSS
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ls18to33
