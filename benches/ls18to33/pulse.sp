ls18to33 pulse bench: one IN pulse and how far OUT follows it
* The buffer's input leaves its level at 2 ns with 100 ps edges and is back after tpw, counted
* between its 50% points; sense=1 gives a high pulse from low, sense=0 a low pulse from high.
* out_peak_pct is how far OUT goes toward the pulse's level and out_end_pct where it ends, in
* percent of VDDH.
.param vdd=1.8 vddh=3.3 cload=1.2p tpw=1n sense=1

VL vddl 0 {vdd}
VH vddh 0 {vddh}
VP pin 0 pulse({vdd*(1-sense)} {vdd*sense} 2n 0.1n 0.1n {tpw-0.1n} 100n)
XDRV pin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
XDUT in out vddl vddh 0 ls18to33_c1p2
CL out 0 {cload}

.control
save v(pin) v(in) v(out)
* A 20 ps step keeps out_peak_pct within 0.1 of a 5 ps step at a quarter of the reltol.
option reltol=1e-4 trtol=1 klu
tran 10p 12n 0 20p

let vh = @vh[dc]
let vin50 = @vl[dc]/2
meas tran tin1 when v(in)=$&vin50 cross=1
meas tran tin2 when v(in)=$&vin50 cross=2
let in_width_ns = (tin2 - tin1)*1e9

* OUT measured toward the pulse's level
let high = v(pin)[0] lt vin50
let toward = high*v(out) + (1 - high)*(vh - v(out))
let late = time gt 1.5e-9
let out_peak_pct = 100*vecmax(late*toward)/vh
let out_end_pct = 100*toward[length(time) - 1]/vh
print in_width_ns
print out_peak_pct
print out_end_pct
.endc
.end
