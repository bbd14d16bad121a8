ls18to33 powerup bench: OUT through power-up in either order with IN low, and VDDH current with VDDL absent
* Two runs of one circuit, the first with VDDH first and VDDL absent for a hold of thold, the
* second with VDDL first; one mismatch sample keeps its draw across alterparam and reset. IN is
* driven low whenever VDDL is up and is raised 10 us after the last ramp, to show that the cell
* then switches (out_on_*, no row). ivddh_off_na averages -I(VDDH) over the last 100 us of the
* hold, ending 5 us before VDDL starts to rise, since single samples of a settled latch read a
* few tenths of a nA of either sign. The average is the charge of ngspice's trapezoidal integral
* between the window's ends, since its avg measure takes them at the nearest points inside.
* Each run writes OUT and both supplies to powerup_hfirst.raw and powerup_lfirst.raw (about
* 20 and 13 kB), from which the datasheet draws power-up at the worst point.
.param vdd=1.8 vddh=3.3 cload=1.2p
* The hold steps at most 5 us. Each ramp is a single segment, and within it the solver's
* truncation-error control sets the steps (trtol=1: with the default the solver, not the cell,
* decided a latch's state). We put no corners inside a ramp, because ngspice cuts its step to a
* tenth after every breakpoint.
.param tstep=5u
* lfirst = 0: VDDH first (run 1); 1: VDDL first (run 2)
.param lfirst=0
.param tramp=10u thold=1.01m
.param tl0={lfirst ? 0 : tramp + thold}
.param th0={lfirst ? 2*tramp : 0}
.param tw={max(tl0, th0) + tramp + 10u}
.csparam tstep={tstep}
.csparam tw={tw}
.csparam tend={tw + 15u}
.csparam tramp={tramp}
.csparam thold={thold}

VL vddl 0 pwl(0 0 {tramp} {vdd}) td={tl0}
VH vddh 0 pwl(0 0 {tramp} {vddh}) td={th0}
* VWIN drives nothing: its corners are breakpoints, so that the window's ends are solved points
VWIN win 0 pwl(0 0 {tramp + thold - 105u} 0 {tramp + thold - 5u} 0)
RWIN win 0 1
VP pin 0 pwl(0 0 {tw} 0 {tw + 0.1n} {vdd} {tw + 5u} {vdd} {tw + 5.0001u} 0)
XDRV pin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
XDUT in out vddl vddh 0 ls18to33_c1p2
CL out 0 {cload}

.control
save v(out) v(vddh) v(vddl) i(vh)
option reltol=1e-4 trtol=1 klu
tran 10n $&tend 0 $&tstep
let ton = tw + 4u
let hold_from = tramp + thold - 105e-6
let hold_to = tramp + thold - 5e-6
meas tran peak_a max v(out) from=0 to=$&tw
meas tran vh_a max v(vddh)
meas tran on_a find v(out) at=$&ton
let charge_a = integ(i(vh))
meas tran q_from find charge_a at=$&hold_from
meas tran q_to find charge_a at=$&hold_to
let out_peak_hfirst_pct = 100*peak_a/vh_a
let out_on_hfirst_pct = 100*on_a/vh_a
let ivddh_off_na = -(q_to - q_from)/(hold_to - hold_from)*1e9
print out_peak_hfirst_pct out_on_hfirst_pct ivddh_off_na
write powerup_hfirst.raw v(out) v(vddh) v(vddl)
alterparam lfirst=1
reset
* reset restores the default options
option reltol=1e-4 trtol=1 klu
tran 10n $&tend 0 $&tstep
let ton = tw + 4u
meas tran peak_b max v(out) from=0 to=$&tw
meas tran vh_b max v(vddh)
meas tran on_b find v(out) at=$&ton
let out_peak_lfirst_pct = 100*peak_b/vh_b
let out_on_lfirst_pct = 100*on_b/vh_b
let out_peak_pct = out_peak_lfirst_pct
if tran1.out_peak_hfirst_pct gt out_peak_pct
  let out_peak_pct = tran1.out_peak_hfirst_pct
end
print out_peak_lfirst_pct out_on_lfirst_pct out_peak_pct
write powerup_lfirst.raw v(out) v(vddh) v(vddl)
.endc
.end
