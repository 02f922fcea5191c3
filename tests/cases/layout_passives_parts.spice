* a resistor of each kind, a capacitor and a transistor
.subckt cell A B VSS
XR1 A B VSS rppd w=0.5u l=84u m=1 b=0
XR2 B VSS VSS rhigh w=1u l=10u
XC1 A VSS cap_cmim w=18u l=18u m=1
XM1 B A VSS VSS sg13_hv_nmos w=2u l=1u ng=2 m=1
.ends
