* two pieces of net x
Cw0 x__a_3745_174n1 x__a_3745_174t2 1.5e-16
