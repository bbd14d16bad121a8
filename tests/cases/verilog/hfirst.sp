ls18to33_c1p2 against its Verilog model: VDDH first, IN edges, then a VDDL dropout with IN high
.param vdd=1.8 vddh=3.3 cload=1.2p
* The solver shortens its step at each corner of VLOGIC, so a 1 us maximum step still resolves the
* edges. With 100 ns no crossing moves by 0.1 ps.
.param tstep=1u
.csparam tstep={tstep}

* Supplies
VH vddh 0 pwl(0 0 10u {vddh})
VL vddl 0 pwl(0 0 110u 0 120u {vdd} 140u {vdd} 150u 0 250u 0 260u {vdd})

* IN high and low for 20, 50 and 200 ns, then high until 280 us
VLOGIC logic 0 pwl(0 0 130u 0 130.0001u 1 130.02u 1 130.0201u 0 130.04u 0 130.0401u 1
+ 130.09u 1 130.0901u 0 130.14u 0 130.1401u 1 130.34u 1 130.3401u 0 130.54u 0 130.5401u 1
+ 280u 1 280.0001u 0)
BP pin 0 V = v(vddl)*v(logic)
XDRV pin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
XDUT in out vddl vddh 0 ls18to33_c1p2
CL out 0 {cload}

.control
save v(in) v(out) v(vddl) v(vddh)
option reltol=1e-4 trtol=1 klu
tran 10n 285u 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata hfirst.txt v(in) v(out) v(vddl) v(vddh)
.endc
.end
