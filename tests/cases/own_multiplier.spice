* own subcircuit instanced with m=2, and a kit device with m=1
.subckt cell A B VSS
XM1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
X1 n1 n2 0 cell m=2
X2 n1 n3 0 cell
