* a capacitor without its value
.subckt few IN OUT VSS
C1 IN OUT 1.5e-15
C2 IN
+ VSS
.ends few
