* a capacitor whose value is no number
.subckt garbled IN OUT VSS
C1 IN OUT 1.5e-15
C2 IN VSS 1.2.3f
.ends garbled
