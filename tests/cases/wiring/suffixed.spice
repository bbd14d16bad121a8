* values with scale factors and units
.subckt values IN OUT VSS
C1 IN OUT 1.5f
C2 IN VSS 0.25p
C3 OUT VSS 250F
C4 x y 0.5pF
C5 x VSS 3fF
C6 y VSS 2e-3n
C7 s1 VSS 1e-21meg
C8 s2 VSS 2e-12m
C9 s1 s2 .75f
.ends values
