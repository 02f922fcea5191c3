* capacitor with three terminals
.subckt cell A B VSS
XC1 A B VSS cap_cmim w=18u l=18u m=1
.ends
