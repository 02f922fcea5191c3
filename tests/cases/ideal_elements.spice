* a cell with one kit device and four ideal elements
.subckt holder A B VDD VSS
XM1 A B VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
R1 A B 10k
C1 B VSS 1p
V1 VDD VSS 3.3
B1 A VSS v = {v(B)}
.ends
