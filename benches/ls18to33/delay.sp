ls18to33 delay bench: tpLH, tpHL, skew, 10-90% rise and fall into cload, functional
* IN is driven by a sky130_fd_sc_hd__buf_2 on VDDL, itself fed by a pulse on VDDL levels
* with two rising and two falling edges, a half period of 10 ns apart. Each figure is the
* worst over the bench's edges of its kind. When OUT does not cross a threshold within an
* edge's half period, the half period (10 ns) is printed as that figure (a lower bound),
* skew_ns is printed as the half period too (unknown, so it cannot pass) and functional = 0;
* the measures that may then fail (tout, t10, t90) are listed under the bench's may_fail in
* signoff/ls18to33.toml. signoff supplies the models, temperature, the cells and the
* corner's .param lines, which come after these defaults (for a run by hand).
.param vdd=1.8 vddh=3.3 cload=1.2p

VL vddl 0 {vdd}
VH vddh 0 {vddh}
* IN edges (50% of the pulse) at 2, 12, 22 and 32 ns; the run ends at 42 ns.
VP pin 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 9.9n 20n)
XDRV pin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
XDUT in out vddl vddh 0 ls18to33_c1p2
CL out 0 {cload}

.control
save v(in) v(out)
* tolerances and the 100 ps maximum step: delays and transitions within 1.5 ps of a 1 ps-step
* run at fs, -40 C, 1.62 V, 3.6 V (0.3 s a run on the schematic). KLU factors the extracted
* netlist's matrix (about 1,300 nodes) in less than half the time of the default solver, with
* the same figures to the printed digit (0.7 s a run on the extracted netlist, against 1.1 s)
option reltol=1e-4 trtol=1 klu
tran 50p 42n 0 100p
let hp = 10e-9
let tend = 42e-9
let vl = @vl[dc]
let vh = @vh[dc]
let vin50 = vl/2
let v10 = 0.1*vh
let v50 = 0.5*vh
let v90 = 0.9*vh
let tplh = 0
let tphl = 0
let trise = 0
let tfall = 0
let functional = 1
let missed = 0
* edge k: IN crosses 50% of VDDL (rising on odd k, falling on even k)
let k = 1
while k le 4
  let n = floor((k+1)/2)
  if k % 2 eq 1
    meas tran tin when v(in)=$&vin50 rise=$&n
  else
    meas tran tin when v(in)=$&vin50 fall=$&n
  end
  let tnext = tend
  if k lt 4
    let n2 = floor((k+2)/2)
    if k % 2 eq 1
      meas tran tnext when v(in)=$&vin50 fall=$&n2
    else
      meas tran tnext when v(in)=$&vin50 rise=$&n2
    end
  end
  let tlim = tin + hp
  * each crossing defaults to 'none' (past the half period) in case its measure fails
  let tout = tlim + 1
  let t10 = tlim + 1
  let t90 = tlim + 1
  if k % 2 eq 1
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
  * settled: OUT enters the band within 10% of the matching rail before the next edge and
  * every later sample up to the next edge stays in it
  if tenter ge tnext
    let functional = 0
  else
    let inwin = (time gt tenter) * (time le tnext)
    let out_of_band = inwin * (abs(v(out) - rail) gt v10)
    if vecmax(out_of_band) gt 0
      let functional = 0
    end
  end
  if k % 2 eq 1
    if tp gt tplh
      let tplh = tp
    end
    if tt gt trise
      let trise = tt
    end
  else
    if tp gt tphl
      let tphl = tp
    end
    if tt gt tfall
      let tfall = tt
    end
  end
  let k = k + 1
end
let tplh_ns = tplh*1e9
let tphl_ns = tphl*1e9
let skew_ns = abs(tplh - tphl)*1e9
* a missed 50% crossing leaves the skew unknown: print the half period so that the row cannot pass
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
