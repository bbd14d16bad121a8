* the capacitors of enotation.spice over continuation lines
.subckt values IN OUT VSS
C1 IN OUT
+ 1.5e-15
C2 IN
+ VSS 2.5e-13
C3
+ OUT
* a comment between a line and its continuation
+ VSS
+ 2.5e-13
C4 x y 5e-13
C5 x VSS 3e-15
C6 y VSS 2e-12
C7 s1 VSS 1e-15
C8 s2 VSS 2e-15
C9 s1
+s2 7.5E-16
.ends values
