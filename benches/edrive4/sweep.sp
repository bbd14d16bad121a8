edrive4 sweep bench: overlaps and recovery while SEL moves in closely spaced steps
* Each step starts settled, moves SEL to a second channel and, a spacing later, to a third, with the
* decoder's outputs changing at the same instant (sweep_sel.inc, written from sweep.toml). The post
* script counts overlaps over the whole run and the arrival of each step's last request from sweep.raw.
.param vdd=1.8 vddh=3.3 cload=1.2p

VL vddl 0 {vdd}
VH vddh 0 {vddh}
.include sweep_sel.inc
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
tran 100p 8u 0 100n
write sweep.raw v(e0) v(e1) v(e2) v(e3)
.endc
.end
