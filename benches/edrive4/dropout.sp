edrive4 dropout bench: every electrode released while VDDL is absent, and no overlap when it returns
* Channel 0 is high from the operating point (SEL at the sequencer's reset state, its buffers on VDDL), with
* VDDH up. VDDL falls from vdd to 0 V in tramp, stays absent for tabsent and returns in tramp. The post script
* reads e_peak_pct and the overlaps from dropout.raw and the times printed here. ivddh_off_na is the VDDH
* current over the last 100 us of the absence, read as the charge of ngspice's trapezoidal integral; a
* source with corners at the window's ends makes them solved points. No row: fall_reset_v is VDDL when RST
* rises through half of VDDH as VDDL falls, e0_low_us the time from the start of the fall to E0 falling
* through 10% of VDDH, and return_release_v and return_grant_pct are VDDL when RST falls through half of
* VDDH on the return, and G0 there as a share of VDDL.
.param vdd=1.8 vddh=3.3 cload=1.2p
.param tramp=10u tabsent=1m tfall=10u tafter=10u
.param tstep=5u
.param tzero={tfall + tramp}
.param treturn={tzero + tabsent}
.param tback={treturn + tramp}
.csparam tstep={tstep}
.csparam tfall={tfall}
.csparam tzero={tzero}
.csparam treturn={treturn}
.csparam tback={tback}
.csparam tend={tback + tafter}
.csparam win_from={treturn - 100u}
.csparam vhalf={vddh/2}
.csparam vlow={vddh/10}

VL vddl 0 pwl(0 {vdd} {tfall} {vdd} {tzero} 0 {treturn} 0 {tback} {vdd})
VH vddh 0 {vddh}
* VWIN drives nothing: its corners are breakpoints
VWIN win 0 pwl(0 0 {treturn - 100u} 0 {treturn} 0)
RWIN win 0 1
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
save v(e0) v(e1) v(e2) v(e3) i(vh) v(vddl) v(xdut.rst) v(xdut.g0)
option reltol=1e-4 trtol=1 klu
tran 10n $&tend 0 $&tstep
let charge = integ(i(vh))
meas tran q_from find charge at=$&win_from
meas tran q_to find charge at=$&treturn
let ivddh_off_na = -(q_to - q_from)/(treturn - win_from)*1e9
let fall_us = tfall*1e6
let zero_us = tzero*1e6
let return_us = treturn*1e6
let back_us = tback*1e6
let end_us = tend*1e6
let window_us = win_from*1e6
print ivddh_off_na fall_us zero_us return_us back_us end_us window_us
meas tran t_reset when v(xdut.rst)=$&vhalf rise=1 from=$&tfall
meas tran fall_reset_v find v(vddl) at=t_reset
meas tran t_low when v(e0)=$&vlow fall=1 from=$&tfall
let e0_low_us = (t_low - tfall)*1e6
meas tran t_release when v(xdut.rst)=$&vhalf fall=1 from=$&treturn
meas tran return_release_v find v(vddl) at=t_release
meas tran g0_release find v(xdut.g0) at=t_release
let return_grant_pct = 100*g0_release/return_release_v
print fall_reset_v e0_low_us return_release_v return_grant_pct
write dropout.raw v(e0) v(e1) v(e2) v(e3)
.endc
.end
