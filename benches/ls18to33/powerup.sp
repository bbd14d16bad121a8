ls18to33 powerup bench: OUT through power-up in either order with IN low, and VDDH current with VDDL absent
* Two runs of one circuit, the first with VDDH first and VDDL absent for a hold of thold, the
* second with VDDL first; one mismatch sample keeps its draw across alterparam and reset. IN is
* driven low whenever VDDL is up and is raised 10 us after the last ramp, to show that the cell
* then switches (out_on_*, no row). ivddh_off_na averages -I(VDDH) over the last 100 us of the
* hold, ending 5 us before VDDL starts to rise, since single samples of a settled latch read a
* few tenths of a nA of either sign. The average is the charge of ngspice's trapezoidal integral
* between the window's ends, since its avg measure takes them at the nearest points inside.
* Each run writes OUT and both supplies to powerup_hfirst.raw and powerup_lfirst.raw (about
* 30 kB each), from which the datasheet draws power-up at the worst point.
.param vdd=1.8 vddh=3.3 cload=1.2p
* The hold steps at most 5 us. Within a ramp the steps are at most tramp/50, because each ramp
* is written as 50 steps whose corners are breakpoints (trtol=1 as well: with the default the
* solver, not the cell, decided a latch's state).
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

* point k of a ramp (1 to 50) is {k*tramp/50} {k*LEVEL/50}
VL vddl 0 pwl(0 0 {1*tramp/50} {1*vdd/50} {2*tramp/50} {2*vdd/50} {3*tramp/50} {3*vdd/50}
+ {4*tramp/50} {4*vdd/50} {5*tramp/50} {5*vdd/50} {6*tramp/50} {6*vdd/50} {7*tramp/50} {7*vdd/50}
+ {8*tramp/50} {8*vdd/50} {9*tramp/50} {9*vdd/50} {10*tramp/50} {10*vdd/50}
+ {11*tramp/50} {11*vdd/50} {12*tramp/50} {12*vdd/50} {13*tramp/50} {13*vdd/50}
+ {14*tramp/50} {14*vdd/50} {15*tramp/50} {15*vdd/50} {16*tramp/50} {16*vdd/50}
+ {17*tramp/50} {17*vdd/50} {18*tramp/50} {18*vdd/50} {19*tramp/50} {19*vdd/50}
+ {20*tramp/50} {20*vdd/50} {21*tramp/50} {21*vdd/50} {22*tramp/50} {22*vdd/50}
+ {23*tramp/50} {23*vdd/50} {24*tramp/50} {24*vdd/50} {25*tramp/50} {25*vdd/50}
+ {26*tramp/50} {26*vdd/50} {27*tramp/50} {27*vdd/50} {28*tramp/50} {28*vdd/50}
+ {29*tramp/50} {29*vdd/50} {30*tramp/50} {30*vdd/50} {31*tramp/50} {31*vdd/50}
+ {32*tramp/50} {32*vdd/50} {33*tramp/50} {33*vdd/50} {34*tramp/50} {34*vdd/50}
+ {35*tramp/50} {35*vdd/50} {36*tramp/50} {36*vdd/50} {37*tramp/50} {37*vdd/50}
+ {38*tramp/50} {38*vdd/50} {39*tramp/50} {39*vdd/50} {40*tramp/50} {40*vdd/50}
+ {41*tramp/50} {41*vdd/50} {42*tramp/50} {42*vdd/50} {43*tramp/50} {43*vdd/50}
+ {44*tramp/50} {44*vdd/50} {45*tramp/50} {45*vdd/50} {46*tramp/50} {46*vdd/50}
+ {47*tramp/50} {47*vdd/50} {48*tramp/50} {48*vdd/50} {49*tramp/50} {49*vdd/50}
+ {50*tramp/50} {50*vdd/50}) td={tl0}
VH vddh 0 pwl(0 0 {1*tramp/50} {1*vddh/50} {2*tramp/50} {2*vddh/50} {3*tramp/50} {3*vddh/50}
+ {4*tramp/50} {4*vddh/50} {5*tramp/50} {5*vddh/50} {6*tramp/50} {6*vddh/50}
+ {7*tramp/50} {7*vddh/50} {8*tramp/50} {8*vddh/50} {9*tramp/50} {9*vddh/50}
+ {10*tramp/50} {10*vddh/50} {11*tramp/50} {11*vddh/50} {12*tramp/50} {12*vddh/50}
+ {13*tramp/50} {13*vddh/50} {14*tramp/50} {14*vddh/50} {15*tramp/50} {15*vddh/50}
+ {16*tramp/50} {16*vddh/50} {17*tramp/50} {17*vddh/50} {18*tramp/50} {18*vddh/50}
+ {19*tramp/50} {19*vddh/50} {20*tramp/50} {20*vddh/50} {21*tramp/50} {21*vddh/50}
+ {22*tramp/50} {22*vddh/50} {23*tramp/50} {23*vddh/50} {24*tramp/50} {24*vddh/50}
+ {25*tramp/50} {25*vddh/50} {26*tramp/50} {26*vddh/50} {27*tramp/50} {27*vddh/50}
+ {28*tramp/50} {28*vddh/50} {29*tramp/50} {29*vddh/50} {30*tramp/50} {30*vddh/50}
+ {31*tramp/50} {31*vddh/50} {32*tramp/50} {32*vddh/50} {33*tramp/50} {33*vddh/50}
+ {34*tramp/50} {34*vddh/50} {35*tramp/50} {35*vddh/50} {36*tramp/50} {36*vddh/50}
+ {37*tramp/50} {37*vddh/50} {38*tramp/50} {38*vddh/50} {39*tramp/50} {39*vddh/50}
+ {40*tramp/50} {40*vddh/50} {41*tramp/50} {41*vddh/50} {42*tramp/50} {42*vddh/50}
+ {43*tramp/50} {43*vddh/50} {44*tramp/50} {44*vddh/50} {45*tramp/50} {45*vddh/50}
+ {46*tramp/50} {46*vddh/50} {47*tramp/50} {47*vddh/50} {48*tramp/50} {48*vddh/50}
+ {49*tramp/50} {49*vddh/50} {50*tramp/50} {50*vddh/50}) td={th0}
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
