ls18to33 fast bench: full swing of OUT with IN toggling at 50 MHz, 50% duty, into cload
* The first period settles and the next two (22 to 62 ns) are measured, one whole period at a
* time. The figures come from vector operations on the saved samples, so no measure can fail
* and a stuck OUT reads as a low figure.
.param vdd=1.8 vddh=3.3 cload=1.2p

VL vddl 0 {vdd}
VH vddh 0 {vddh}
VP pin 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 9.9n 20n)
XDRV pin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
XDUT in out vddl vddh 0 ls18to33_c1p2
CL out 0 {cload}

.control
save v(out)
* the peaks are plateaus, so a 200 ps step suffices
option reltol=1e-4 trtol=1 klu
tran 50p 62n 0 200p

let vh = @vh[dc]
let lowest_peak = vh
let highest_trough = 0
let k = 0
while k lt 2
  let t0 = 22e-9 + k*20e-9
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
