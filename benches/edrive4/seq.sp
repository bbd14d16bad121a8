edrive4 replay bench: overlaps in each mode and across mode changes, missed slots, dead time and arrival
* SEL comes from four hd buffers on VDDL, fed by the sequence writer's PWL sources (seq_sel.inc, written
* from replay.toml). The post script counts every figure from seq.raw against the writer's marks. The
* deck measures the first hand-over's dead time itself, for the comparison with the post script.
.param vdd=1.8 vddh=3.3 cload=1.2p

VL vddl 0 {vdd}
VH vddh 0 {vddh}
.include seq_sel.inc
XB0 psel0 0 0 vddl vddl sel0 sky130_fd_sc_hd__buf_2
XB1 psel1 0 0 vddl vddl sel1 sky130_fd_sc_hd__buf_2
XB2 psel2 0 0 vddl vddl sel2 sky130_fd_sc_hd__buf_2
XB3 psel3 0 0 vddl vddl sel3 sky130_fd_sc_hd__buf_2
XDUT sel0 sel1 sel2 sel3 e0 e1 e2 e3 vddl vddh 0 edrive4
C0 e0 0 {cload}
C1 e1 0 {cload}
C2 e2 0 {cload}
C3 e3 0 {cload}

.control
save v(e0) v(e1) v(e2) v(e3)
* At reltol 1e-3 a step of 3 ns passes over a grant, since the hold node ramps slowly and
* the grant and its channel then switch within one step: the dead time read 2.9 ns short.
* At 1e-4 every figure is within 1% of a run at a quarter of each setting.
option klu reltol=1e-4
tran 100p 16u 0 100n
write seq.raw v(e0) v(e1) v(e2) v(e3)

* first hand-over, channel 0 to 1 at 1 us; a missing crossing leaves its time at the end of the run
let th = 0.1*@vh[dc]
let old_fall = 16e-6
let new_rise = 16e-6
meas tran old_fall when v(e0)=$&th fall=1
meas tran new_rise when v(e1)=$&th rise=1
let first_dead_ns = (new_rise - old_fall)*1e9
print first_dead_ns
.endc
.end
