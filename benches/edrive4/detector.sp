edrive4 detector bench: trip points and static VDDH current of the VDDL-absent detector (no row)
* The block's own RST gives the trip points (SEL low). A second copy of the detector on a supply of its own,
* its RST loaded by four gates like the channels' reset devices, gives the static current. VDDL rests at 0 V
* for tramp/2, rises to vdd in tramp, rests for tramp and falls back in tramp.
*   trip_rise_v      VDDL at which RST falls through half of VDDH while VDDL rises
*   trip_fall_v      VDDL at which RST rises through half of VDDH while VDDL falls
*   ivddh_static_na  the copy's VDDH current over the second half of the rest at vdd
*   ivddh_absent_na  the copy's VDDH current over the second half of the rest at 0 V
* Both currents are charges of ngspice's trapezoidal integral over their windows, whose ends are breakpoints.
.param vdd=1.8 vddh=3.3 cload=1.2p
.param tramp=100u
.csparam tstep={tramp/200}
.csparam tend={3.5*tramp}
.csparam off_from={tramp/4}
.csparam off_to={tramp/2}
.csparam on_from={2*tramp}
.csparam on_to={2.5*tramp}
.csparam vhalf={vddh/2}

VH vddh 0 {vddh}
VL vddl 0 pwl(0 0 {tramp/4} 0 {tramp/2} 0 {1.5*tramp} {vdd} {2*tramp} {vdd} {2.5*tramp} {vdd} {3.5*tramp} 0)
XDUT 0 0 0 0 e0 e1 e2 e3 vddl vddh 0 edrive4
CE0 e0 0 {cload}
CE1 e1 0 {cload}
CE2 e2 0 {cload}
CE3 e3 0 {cload}
VHD vddhd 0 {vddh}
XDET vddl vddhd 0 rst edrive4_detector
XLOAD 0 rst 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.78 l=0.5 m=4

.control
save v(xdut.rst) v(vddl) i(vhd)
option reltol=1e-4 klu
tran 10n $&tend 0 $&tstep
meas tran t_rise when v(xdut.rst)=$&vhalf fall=1
meas tran trip_rise_v find v(vddl) at=t_rise
meas tran t_fall when v(xdut.rst)=$&vhalf rise=1
meas tran trip_fall_v find v(vddl) at=t_fall
let charge = integ(i(vhd))
meas tran q_off_from find charge at=$&off_from
meas tran q_off_to find charge at=$&off_to
meas tran q_on_from find charge at=$&on_from
meas tran q_on_to find charge at=$&on_to
let ivddh_absent_na = -(q_off_to - q_off_from)/(off_to - off_from)*1e9
let ivddh_static_na = -(q_on_to - q_on_from)/(on_to - on_from)*1e9
print trip_rise_v trip_fall_v ivddh_static_na ivddh_absent_na
.endc
.end
