ls18to33_c1p2 against its Verilog model: VDDL first, then one IN pulse
.param vdd=1.8 vddh=3.3 cload=1.2p
.param tstep=1u
.csparam tstep={tstep}

* Supplies
VL vddl 0 pwl(0 0 10u {vdd})
VH vddh 0 pwl(0 0 20u 0 30u {vddh})

* IN high for 200 ns
VLOGIC logic 0 pwl(0 0 45u 0 45.0001u 1 45.2u 1 45.2001u 0)
BP pin 0 V = v(vddl)*v(logic)
XDRV pin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
XDUT in out vddl vddh 0 ls18to33_c1p2
CL out 0 {cload}

.control
save v(in) v(out) v(vddl) v(vddh)
option reltol=1e-4 trtol=1 klu
tran 10n 46u 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata lfirst.txt v(in) v(out) v(vddl) v(vddh)
.endc
.end
