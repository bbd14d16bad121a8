ls18to33 power bench: average VDDH current toggling at 2 MHz into cload, idle VDDH current held high and low
* IN is driven by a sky130_fd_sc_hd__buf_2 on VDDL, itself fed by a source on VDDL levels.
*   iavg_ua      transient: IN toggles at 2 MHz, 50% duty (period 500 ns), edges centred on
*                100, 350, 600 and 850 ns; -I(VDDH) averaged over one whole period, 550 ns
*                to 1050 ns, after one period of settling (the window starts and ends 50 ns
*                before a rising edge, where nothing switches). On the extracted netlist at
*                tt, 27 C, 1.8 V / 3.3 V this gave 9.567 uA, against 9.574 uA averaged over two
*                periods at a 2 ns maximum step (0.6 s a run against 1.3 s).
*   idle_low_na  -I(VDDH) at the operating point with IN held low (the source's dc value 0 V)
*   idle_high_na -I(VDDH) at the operating point with IN held high (dc value set to VDDL)
* The settled idle current is the operating point itself: a transient average over a quiet
* stretch carries the integrator's residue (tenths of a nA, of either sign, against a
* leakage of 0.07 nA at tt, 27 C). The VDDH source delivers positive current. signoff
* supplies the models, temperature, the cells and the corner's .param lines, which come
* after these defaults (for a run by hand).
.param vdd=1.8 vddh=3.3 cload=1.2p

VL vddl 0 {vdd}
VH vddh 0 {vddh}
VP pin 0 dc 0 pwl(0 0 99.95n 0 100.05n {vdd} 349.95n {vdd} 350.05n 0
+ 599.95n 0 600.05n {vdd} 849.95n {vdd} 850.05n 0)
XDRV pin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
XDUT in out vddl vddh 0 ls18to33_c1p2
CL out 0 {cload}

.control
save i(vh)
* KLU: see the delay bench
option reltol=1e-4 klu
tran 100p 1050n 0 5n
meas tran ivdd_avg avg i(vh) from=550n to=1050n
let iavg_ua = -ivdd_avg*1e6
* each figure is printed in the plot (tran1, op1, op2) that holds it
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
