* Net x hangs on a capacitor alone, so ngspice finds its op only through a transient
.subckt bias VBN VDD VSS
XR1 s VSS VSS rppd l=10.24u w=0.5u
Cw0 VBN x 0.5f
.ends bias
