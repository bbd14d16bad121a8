edrive4 grant bench: the timing of one hand-over through the grant logic (no row)
* SEL moves from channel 0 to channel 1 at 100 ns, both buffer inputs switching together. Each
* figure is a delay between two 50% points of VDDL on the logic side (SEL1, G0, L0, G1) or 10%
* points of VDDH on the electrodes, and sense_v is E0 at the moment L0 crosses half of VDDL.
.param vdd=1.8 vddh=3.3 cload=1.2p

VL vddl 0 {vdd}
VH vddh 0 {vddh}
VS0 psel0 0 pwl(0 {vdd} 99.95n {vdd} 100.05n 0)
VS1 psel1 0 pwl(0 0 99.95n 0 100.05n {vdd})
XB0 psel0 0 0 vddl vddl sel0 sky130_fd_sc_hd__buf_2
XB1 psel1 0 0 vddl vddl sel1 sky130_fd_sc_hd__buf_2
XB2 0 0 0 vddl vddl sel2 sky130_fd_sc_hd__buf_2
XB3 0 0 0 vddl vddl sel3 sky130_fd_sc_hd__buf_2
XDUT sel0 sel1 sel2 sel3 e0 e1 e2 e3 vddl vddh 0 edrive4
C0 e0 0 {cload}
C1 e1 0 {cload}
C2 e2 0 {cload}
C3 e3 0 {cload}

.control
save v(sel1) v(xdut.g0) v(xdut.l0) v(xdut.g1) v(e0) v(e1)
option klu reltol=1e-4
tran 10p 160n 0 1n

let low = 0.5*@vl[dc]
let th = 0.1*@vh[dc]
meas tran t_request when v(sel1)=$&low rise=1
meas tran t_withdrawn when v(xdut.g0)=$&low fall=1
meas tran t_old when v(e0)=$&th fall=1
meas tran t_sensed when v(xdut.l0)=$&low rise=1
meas tran t_granted when v(xdut.g1)=$&low rise=1
meas tran t_new when v(e1)=$&th rise=1
meas tran sense_v find v(e0) when v(xdut.l0)=$&low rise=1
let withdraw_ns = (t_withdrawn - t_request)*1e9
let old_fall_ns = (t_old - t_withdrawn)*1e9
let sensed_ns = (t_sensed - t_withdrawn)*1e9
let hold_ns = (t_granted - t_withdrawn)*1e9
let new_rise_ns = (t_new - t_granted)*1e9
let dead_ns = (t_new - t_old)*1e9
print withdraw_ns old_fall_ns sensed_ns hold_ns new_rise_ns dead_ns sense_v
.endc
.end
