* ls18to33_c1p2, extracted by Magic (an excerpt)
.subckt ls18to33_c1p2 IN OUT VDDL VDDH VSS
X0 y__a_3213_174t3 x VDDH__label3xt9 VDDH__label3xt8 sky130_fd_pr__pfet_g5v0d10v5 ad=0.2907 pd=2.61 as=0.2907 ps=2.61 w=1.02 l=0.5
X1 s1__a_4863_174t1 x__a_3745_174t4 VDDH__label3xt11 VDDH__label3xt10 sky130_fd_pr__pfet_g5v0d10v5 ad=0.4845 pd=3.97 as=0.4845 ps=3.97 w=1.7 l=0.5
X2 VDDH__label3xt34 s2__a_5137_174t14 OUT__label1xt10 VDDH__label3xt33 sky130_fd_pr__pfet_g5v0d10v5 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.5
X3 OUT__label1xt3 s2 VDDH__label3xt7 VDDH__label3xt6 sky130_fd_pr__pfet_g5v0d10v5 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.5
Rw0 OUT__label1xn0 OUT__label1xn3 83.9648
Rw1 OUT__label1xn0 OUT__label1xt3 177.493
Rw2 OUT__label1xn0 OUT__label1xt9 177.493
Rw3 OUT__label1xn3 OUT__label1xt6 8.91383
Rw12 OUT OUT__label1xn0 0.163
Cw0 IN__label0xn0 VDDH__label3xn1088 6.6725e-18
Cw1 IN__label0xn0 VDDH__label3xn455 6.6725e-18
Cw2 IN__label0xn0 VDDL__label2xn135 1.1256e-16
Cw3 IN__label0xn0 VDDL__label2xn153 1.1256e-16
Cw4 IN__label0xn0 VSS 2.30197e-15
Cw5 IN__label0xn0 abs__a_1135_2390n0 1.5016e-16
Cw6 IN__label0xn0 abs__a_1135_2390n3 1.5016e-16
Cw7 IN__label0xn0 absb__a_1335_2481n0 4.5155e-17
Cw8 IN__label0xn0 inb__a_255_174n7 1.47004e-15
Cw9 IN__label0xn0 s1__a_4863_174n0 1.22e-18
Cw10 IN__label0xn0 s1__a_4863_174n1 1.22e-18
Cw11 IN__label0xn0 x__a_3745_174n1 1.13805e-16
Cw12 IN__label0xn0 x__a_3745_174n2 1.13805e-16
Cw13 IN__label0xn0 y__a_3213_174n1 9.7955e-17
Cw178 x__a_3745_174n1 y__a_3213_174n1 3.04235e-16
Cw179 x__a_3745_174n2 y__a_3213_174n1 3.04235e-16
Cw180 x__a_3745_174n3 y__a_3213_174n2 3.04235e-16
Cw181 x__a_3745_174t2 y__a_3213_174n2 3.04235e-16
.ends ls18to33_c1p2
