* three capacitors, nodes in the other order
.subckt order IN OUT VSS
Cw0 x__a_3745_174n1 IN__label0xn0 1.13805e-16
Cw1 OUT__label1xt10 s2__a_5137_174t14 4.2e-16
Cw2 VSS VSS__label4xt5 2.1e-16
.ends order
