edrive4 powerup bench: overlaps while the supplies come up and go down in both orders
* SEL rests at the sequencer's reset state (channel 0 requested), its buffers on VDDL. Two runs of one
* circuit: VDDH first, VDDL absent for thold, then VDDL; and VDDL first, then VDDH. Each supply ramps in
* tramp, the first tsettle after the start, and they go down in the reverse order, tsettle apart. The post
* script counts the overlaps and the highest E that must stay low from powerup_hfirst.raw and
* powerup_lfirst.raw. The deck prints the reset's
* release (no row). With VDDH first, hfirst_release_v is VDDL when RST falls through half of VDDH, and
* hfirst_grant_pct is G0 there as a share of VDDL (about 100 once the grant logic has settled). In either
* order, ORDER_g1_v to ORDER_g3_v are the highest G1 to G3, which SEL never requests, and with VDDL first,
* lfirst_rst_pct is the highest RST while VDDL is up, as a share of VDDH.
.param vdd=1.8 vddh=3.3 cload=1.2p
.param tramp=10u thold=1.01m tsettle=20u
.param tstep=5u
* lfirst = 0: VDDH first (run 1); 1: VDDL first (run 2)
.param lfirst=0
.param tgap={lfirst ? tsettle : thold}
.param tdown={tsettle + 2*tramp + tgap + tsettle}
.param tlast={tdown + tramp + tsettle}
.param tl_up={lfirst ? tsettle : tsettle + tramp + tgap}
.param th_up={lfirst ? tsettle + tramp + tgap : tsettle}
.param tl_down={lfirst ? tlast : tdown}
.param th_down={lfirst ? tdown : tlast}
.csparam tstep={tstep}
.csparam tend={tlast + tramp + tsettle}
.csparam second_up={tsettle + tramp + tgap}
.csparam tl_down={tl_down}
.csparam vhalf={vddh/2}

VL vddl 0 pwl(0 0 {tl_up} 0 {tl_up + tramp} {vdd} {tl_down} {vdd} {tl_down + tramp} 0)
VH vddh 0 pwl(0 0 {th_up} 0 {th_up + tramp} {vddh} {th_down} {vddh} {th_down + tramp} 0)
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
save v(e0) v(e1) v(e2) v(e3) v(vddl) v(xdut.rst) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3)
option reltol=1e-4 trtol=1 klu
tran 10n $&tend 0 $&tstep
let hfirst_second_up_us = second_up*1e6
let hfirst_end_us = tend*1e6
print hfirst_second_up_us hfirst_end_us
meas tran t_release when v(xdut.rst)=$&vhalf fall=1 from=$&second_up
meas tran hfirst_release_v find v(vddl) at=t_release
meas tran g0_release find v(xdut.g0) at=t_release
let hfirst_grant_pct = 100*g0_release/hfirst_release_v
meas tran hfirst_g1_v max v(xdut.g1)
meas tran hfirst_g2_v max v(xdut.g2)
meas tran hfirst_g3_v max v(xdut.g3)
print hfirst_grant_pct
write powerup_hfirst.raw v(e0) v(e1) v(e2) v(e3)

alterparam lfirst=1
reset
* reset restores the default options
option reltol=1e-4 trtol=1 klu
tran 10n $&tend 0 $&tstep
let lfirst_second_up_us = second_up*1e6
let lfirst_end_us = tend*1e6
print lfirst_second_up_us lfirst_end_us
meas tran rst_high max v(xdut.rst) from=$&second_up to=$&tl_down
let lfirst_rst_pct = 100*rst_high/(2*vhalf)
meas tran lfirst_g1_v max v(xdut.g1)
meas tran lfirst_g2_v max v(xdut.g2)
meas tran lfirst_g3_v max v(xdut.g3)
print lfirst_rst_pct
write powerup_lfirst.raw v(e0) v(e1) v(e2) v(e3)
.endc
.end
