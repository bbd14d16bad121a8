ls18to33 delay bench: tpLH, tpHL, skew, 10-90% rise and fall into cload, functional
* One rising and one falling IN edge, 10 ns apart. A crossing that OUT misses within its half
* period reads as the half period (a lower bound), skew reads as the half period too and
* functional = 0; signoff/ls18to33.toml lists the measures that may then fail.
.param vdd=1.8 vddh=3.3 cload=1.2p

VL vddl 0 {vdd}
VH vddh 0 {vddh}
VP pin 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 9.9n 20n)
XDRV pin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
XDUT in out vddl vddh 0 ls18to33_c1p2
CL out 0 {cload}

.control
save v(in) v(out)
* A 100 ps step keeps every figure within 3 ps of a 25 ps-step run. KLU factors the
* extracted netlist in about half the time of the default solver.
option reltol=1e-4 trtol=1 klu
tran 50p 22n 0 100p
* the post script reads the same edges again from this file
write delay.raw v(in) v(out)

let hp = 10e-9
let tend = 22e-9
let vh = @vh[dc]
let vin50 = @vl[dc]/2
let v10 = 0.1*vh
let v50 = 0.5*vh
let v90 = 0.9*vh
let functional = 1
let missed = 0

* edge 1 rises at about 2 ns, edge 2 falls at about 12 ns
let k = 1
while k le 2
  if k eq 1
    meas tran tin when v(in)=$&vin50 rise=1
    meas tran tnext when v(in)=$&vin50 fall=1
  else
    meas tran tin when v(in)=$&vin50 fall=1
    let tnext = tend
  end
  let tlim = tin + hp

  * a crossing past the half period stands for one that never came
  let tout = tlim + 1
  let t10 = tlim + 1
  let t90 = tlim + 1
  if k eq 1
    meas tran tout when v(out)=$&v50 rise=1 td=$&tin
    meas tran t10 when v(out)=$&v10 rise=1 td=$&tin
    meas tran t90 when v(out)=$&v90 rise=1 td=$&tin
    let tenter = t90
    let rail = vh
  else
    meas tran tout when v(out)=$&v50 fall=1 td=$&tin
    meas tran t10 when v(out)=$&v10 fall=1 td=$&tin
    meas tran t90 when v(out)=$&v90 fall=1 td=$&tin
    let tenter = t10
    let rail = 0
  end

  let tp = tout - tin
  if tout gt tlim
    let tp = hp
    let missed = 1
    let functional = 0
  end
  let tt = abs(t90 - t10)
  if t10 gt tlim
    let tt = hp
    let functional = 0
  end
  if t90 gt tlim
    let tt = hp
    let functional = 0
  end

  * settled: inside the band of 10% of VDDH round its rail from tenter to the next edge
  if tenter ge tnext
    let functional = 0
  else
    let inwin = (time gt tenter) * (time le tnext)
    let out_of_band = inwin * (abs(v(out) - rail) gt v10)
    if vecmax(out_of_band) gt 0
      let functional = 0
    end
  end

  if k eq 1
    let tplh = tp
    let trise = tt
  else
    let tphl = tp
    let tfall = tt
  end
  let k = k + 1
end

let tplh_ns = tplh*1e9
let tphl_ns = tphl*1e9
let skew_ns = abs(tplh - tphl)*1e9
if missed eq 1
  let skew_ns = hp*1e9
end
let trise_ns = trise*1e9
let tfall_ns = tfall*1e9
print tplh_ns
print tphl_ns
print skew_ns
print trise_ns
print tfall_ns
print functional
.endc
.end
