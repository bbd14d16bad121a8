edrive4 idle bench: VDDH current at the operating point with SEL settled on channel 0
* The operating point is the settled state: channel 0 granted and high, the others low. e0_pct to e3_pct show
* that state as shares of VDDH.
.param vdd=1.8 vddh=3.3 cload=1.2p

VL vddl 0 {vdd}
VH vddh 0 {vddh}
XB0 vddl 0 0 vddl vddl sel0 sky130_fd_sc_hd__buf_2
XB1 0 0 0 vddl vddl sel1 sky130_fd_sc_hd__buf_2
XB2 0 0 0 vddl vddl sel2 sky130_fd_sc_hd__buf_2
XB3 0 0 0 vddl vddl sel3 sky130_fd_sc_hd__buf_2
XDUT sel0 sel1 sel2 sel3 e0 e1 e2 e3 vddl vddh 0 edrive4
C0 e0 0 {cload}
C1 e1 0 {cload}
C2 e2 0 {cload}
C3 e3 0 {cload}

.control
option reltol=1e-4 klu
op
let ivddh_na = -i(vh)*1e9
let e0_pct = 100*v(e0)/@vh[dc]
let e1_pct = 100*v(e1)/@vh[dc]
let e2_pct = 100*v(e2)/@vh[dc]
let e3_pct = 100*v(e3)/@vh[dc]
print ivddh_na e0_pct e1_pct e2_pct e3_pct
.endc
.end
