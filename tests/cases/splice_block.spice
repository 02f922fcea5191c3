** stand-in block: two cells and the top
.subckt top VDD VSS OUT
x1 VDD VSS n1 inner
x2 n1 OUT VSS other
.ends
.subckt inner A B C
r1 A C 10k
r2 C B 10k
.ends
.subckt other IN OUT VSS
r3 IN OUT 1k
c1 OUT VSS 1p
.ends
