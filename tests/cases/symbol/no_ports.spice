* a .subckt line that names no port
.subckt no_ports
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends no_ports
