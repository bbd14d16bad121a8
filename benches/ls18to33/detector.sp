ls18to33 detector bench: the VDDL-absent detector's margins (no row; the power-up note states them)
* The detector's nodes ABS (high while VDDL is absent) and ABSB, probed inside the cell. VDDH
* ramps 0 -> vddh in tramp (10 us) with VDDL absent; 100 us after the ramp ends, VDDL ramps
* 0 -> vdd in tlramp (1 ms) with IN low; the run ends 20 us after that. Figures:
*   abs_early_pct, absb_early_pct  v(abs) and v(absb) when VDDH has reached 0.6 V, as shares
*                  of that VDDH, in %; abs_1v_pct, absb_1v_pct and abs_15v_pct, absb_15v_pct
*                  the same at 1.0 V and 1.5 V. The half latch has set when ABS is high and
*                  ABSB low; before that, ABS is where MDC's coupling holds it
*   abs_hold_pct   v(abs) 1 us before VDDL starts to rise, as a share of VDDH (the keeper
*                  holds it at about 100); armed = 1 when it is above half, else 0, and then
*                  vddl_release_v is not printed
*   vddl_release_v VDDL when ABS falls through half of VDDH: the sense devices overcome the
*                  keeper there, which must lie below the least VDDL, 1.62 V
*   abs_on_pct     v(abs) at the end of the run, as a share of VDDH (about 0)
*   lramp_ivddh_ua -I(VDDH) averaged over the VDDL ramp, in uA (no row limits it): while VDDL
*                  ramps, the sense devices pull ABS down against the keeper. It is the charge
*                  of ngspice's trapezoidal integral between the ramp's ends, as in the powerup
*                  bench
* Numerics: trtol=1, a maximum step of 1/50 of the shorter ramp. signoff supplies the models,
* temperature, seed, the cells and the corner's .param lines, which come after these defaults;
* --at tramp=1m sets a slower VDDH ramp.
.param vdd=1.8 vddh=3.3 cload=1.2p
.param tramp=10u tlramp=1m
.param tstep={min(tramp, tlramp)/50}
.csparam tstep={tstep}
.csparam tearly={tramp*0.6/vddh}
.csparam t1v={tramp*1.0/vddh}
.csparam t15v={tramp*1.5/vddh}
.csparam thold={tramp + 99u}
.csparam tvl={tramp + 100u}
.csparam tend={tramp + tlramp + 120u}
.csparam tlend={tramp + tlramp + 100u}
.csparam vhalf={vddh/2}

VL vddl 0 pwl(0 0 {tramp + 100u} 0 {tramp + tlramp + 100u} {vdd})
VH vddh 0 pwl(0 0 {tramp} {vddh})
VP pin 0 0
XDRV pin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
XDUT in out vddl vddh 0 ls18to33_c1p2
CL out 0 {cload}

.control
save v(vddh) v(vddl) v(xdut.abs) v(xdut.absb) i(vh)
* KLU: see the delay bench
option reltol=1e-4 trtol=1 klu
tran 10n $&tend 0 $&tstep
meas tran vh max v(vddh)
meas tran abs_e find v(xdut.abs) at=$&tearly
meas tran absb_e find v(xdut.absb) at=$&tearly
meas tran abs_h find v(xdut.abs) at=$&thold
meas tran abs_on find v(xdut.abs) at=$&tend
meas tran abs_1 find v(xdut.abs) at=$&t1v
meas tran absb_1 find v(xdut.absb) at=$&t1v
meas tran abs_15 find v(xdut.abs) at=$&t15v
meas tran absb_15 find v(xdut.absb) at=$&t15v
let abs_early_pct = 100*abs_e/0.6
let absb_early_pct = 100*absb_e/0.6
let abs_hold_pct = 100*abs_h/vh
let abs_on_pct = 100*abs_on/vh
let abs_1v_pct = 100*abs_1/1.0
let absb_1v_pct = 100*absb_1/1.0
let abs_15v_pct = 100*abs_15/1.5
let absb_15v_pct = 100*absb_15/1.5
print abs_early_pct absb_early_pct abs_1v_pct absb_1v_pct abs_15v_pct absb_15v_pct
print abs_hold_pct abs_on_pct
let charge = integ(i(vh))
meas tran q_from find charge at=$&tvl
meas tran q_to find charge at=$&tlend
let lramp_ivddh_ua = -(q_to - q_from)/(tlend - tvl)*1e6
print lramp_ivddh_ua
let armed = 0
if abs_h gt vhalf
  let armed = 1
  meas tran t_abs when v(xdut.abs)=$&vhalf fall=1 from=$&tvl
  meas tran vl_at find v(vddl) at=$&t_abs
  let vddl_release_v = vl_at
  print vddl_release_v
end
print armed
.endc
.end
