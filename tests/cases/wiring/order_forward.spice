* three capacitors, nodes in one order
.subckt order IN OUT VSS
Cw0 IN__label0xn0 x__a_3745_174n1 1.13805e-16
Cw1 s2__a_5137_174t14 OUT__label1xt10 4.2e-16
Cw2 VSS__label4xt5 VSS 2.1e-16
.ends order
