* three capacitors on four nets, summed by hand in tests/test_wiring.py
.subckt hand IN OUT VSS
C1 x__a_100_200n0 y__a_300_200n1 2e-15
C2 x__a_100_200n0 x__a_100_200t3 0.5e-15
C3 OUT VSS__label4xn7 3e-15
.ends hand
