ls18to33 power bench: average VDDH current toggling at 2 MHz into cload, idle VDDH current held high and low
* The operating point is the settled state with IN low, so the first whole period after it is
* already the repeating one: iavg_ua is the charge VDDH delivers from 50 to 550 ns over 500 ns, IN
* rising at 100 ns and falling at 350 ns. The charge is ngspice's trapezoidal integral of the
* current, which a 20 ns step and a 5 ns step give alike; the avg measure read 0.6% high at 5 ns.
* The idle figures are operating points, since a transient average over a quiet stretch carries
* the integrator's residue (tenths of a nA of either sign).
.param vdd=1.8 vddh=3.3 cload=1.2p

VL vddl 0 {vdd}
VH vddh 0 {vddh}
VP pin 0 dc 0 pwl(0 0 99.95n 0 100.05n {vdd} 349.95n {vdd} 350.05n 0)
XDRV pin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
XDUT in out vddl vddh 0 ls18to33_c1p2
CL out 0 {cload}

.control
save i(vh)
option reltol=1e-4 klu
tran 100p 550n 0 20n
let charge = integ(i(vh))
meas tran q_from find charge at=50n
meas tran q_to find charge at=550n
let iavg_ua = -(q_to - q_from)/500e-9*1e6
* each figure is printed in the plot that holds it
print iavg_ua

op
let idle_low_na = -i(vh)*1e9
print idle_low_na

let vl = @vl[dc]
alter vp dc = $&vl
op
let idle_high_na = -i(vh)*1e9
print idle_high_na
.endc
.end
