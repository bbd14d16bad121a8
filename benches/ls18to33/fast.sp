ls18to33 fast bench: full swing of OUT with IN toggling at 50 MHz, 50% duty, into cload
* IN is driven by a sky130_fd_sc_hd__buf_2 on VDDL, itself fed by a pulse on VDDL levels:
* period 20 ns, first rising edge (50%) at 2 ns, six periods; the first two settle and the
* last four (42 ns to 122 ns) are measured, one whole period at a time.
*   rise_reach_pct  the lowest of the four per-period peaks of OUT, in % of VDDH
*   fall_reach_pct  VDDH less the highest of the four per-period troughs, in % of VDDH
* Both are taken from the saved samples with vector operations, so no measure can fail: a
* stuck OUT gives a low figure, never a voided run. signoff supplies the models,
* temperature, the cells and the corner's .param lines, which come after these defaults.
.param vdd=1.8 vddh=3.3 cload=1.2p

VL vddl 0 {vdd}
VH vddh 0 {vddh}
VP pin 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 9.9n 20n)
XDRV pin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
XDUT in out vddl vddh 0 ls18to33_c1p2
CL out 0 {cload}

.control
save v(out)
* KLU and tolerances as in the delay bench; the peaks are plateaus, so a 200 ps step suffices
option reltol=1e-4 trtol=1 klu
tran 50p 122n 0 200p
let vh = @vh[dc]
let lowest_peak = vh
let highest_trough = 0
let k = 0
while k lt 4
  let t0 = 42e-9 + k*20e-9
  let t1 = t0 + 20e-9
  let w = (time ge t0) * (time lt t1)
  let peak = vecmax(v(out) * w - (1 - w) * 100)
  let trough = vecmin(v(out) * w + (1 - w) * 100)
  if peak lt lowest_peak
    let lowest_peak = peak
  end
  if trough gt highest_trough
    let highest_trough = trough
  end
  let k = k + 1
end
let rise_reach_pct = 100 * lowest_peak / vh
let fall_reach_pct = 100 * (vh - highest_trough) / vh
print rise_reach_pct
print fall_reach_pct
.endc
.end
