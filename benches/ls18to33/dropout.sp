ls18to33 dropout bench: OUT while VDDL drops out and returns with IN high (no row; the power-up note states it)
* Both supplies are up from the operating point with IN high: the driver's input follows VDDL
* through a 0 V source, as a VDDL-domain signal does. VDDL falls from vdd to 0 V between 10 and
* 20 us, stays absent to 1.02 ms, and rises back to vdd between 1.02 and 1.03 ms; the run ends
* at 1.05 ms. Figures, as a share of the point's VDDH (the highest v(vddh)) in %:
*   drop_out_min_pct  the lowest v(out) from 20 us to 1.02 ms (OUT held high: about 100;
*                     OUT pulled low: about 0)
*   drop_out_end_pct  v(out) at 1.015 ms, the end of the dropout
*   back_out_pct      v(out) at 1.05 ms, 20 us after VDDL is back (IN high again: about 100)
* and drop_ivddh_na, -I(VDDH) averaged over 0.915 to 1.015 ms, in nA. Numerics as in the
* powerup bench (trtol=1, a maximum step of 200 ns). signoff supplies the models, temperature,
* seed, the cells and the corner's .param lines, which come after these defaults.
.param vdd=1.8 vddh=3.3 cload=1.2p
.param tstep=200n
.csparam tstep={tstep}

VL vddl 0 pwl(0 {vdd} 10u {vdd} 20u 0 1.02m 0 1.03m {vdd})
VH vddh 0 {vddh}
VP pin vddl 0
XDRV pin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
XDUT in out vddl vddh 0 ls18to33_c1p2
CL out 0 {cload}

.control
save v(out) v(vddh) i(vh)
* KLU: see the delay bench
option reltol=1e-4 trtol=1 klu
tran 10n 1.05m 0 $&tstep
meas tran vh max v(vddh)
meas tran low min v(out) from=20u to=1.02m
meas tran at_end find v(out) at=1.015m
meas tran back find v(out) at=1.05m
meas tran iavg avg i(vh) from=0.915m to=1.015m
let drop_out_min_pct = 100*low/vh
let drop_out_end_pct = 100*at_end/vh
let back_out_pct = 100*back/vh
let drop_ivddh_na = -iavg*1e9
print drop_out_min_pct drop_out_end_pct back_out_pct drop_ivddh_na
.endc
.end
