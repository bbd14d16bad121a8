ls18to33_c1p2 against its Verilog model: VDDH ramping over 10 ms with VDDL absent, then VDDL with IN low
.param vdd=1.8 vddh=3.3 cload=1.2p
* With a 2 us maximum step ABS at the end of the hold moves by 0.3 mV.
.param tstep=20u
.csparam tstep={tstep}

* Supplies
VH vddh 0 pwl(0 0 10m {vddh})
VL vddl 0 pwl(0 0 10.1m 0 10.11m {vdd})

VP pin 0 0
XDRV pin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
XDUT in out vddl vddh 0 ls18to33_c1p2
CL out 0 {cload}

.control
save v(in) v(out) v(vddl) v(vddh) v(xdut.abs)
option reltol=1e-4 trtol=1 klu
tran 10n 10.13m 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata slow_ramp.txt v(in) v(out) v(vddl) v(vddh) v(xdut.abs)
.endc
.end
