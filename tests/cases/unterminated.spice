* .subckt with no .ends
.subckt cell A B VSS
XM1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
