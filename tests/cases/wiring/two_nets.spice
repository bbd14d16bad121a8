* piece of x to piece of x_b: one "_" is no piece separator
Cw0 x__a_3745_174n1 x_b__a_4000_174n0 1.5e-16
