* A capacitor value that is no number
.subckt bias VBN VDD VSS
XR1 s VSS VSS rppd l=10.24u w=0.5u
Cw0 VBN VSS 2f
Cw1 VBN__label5xt0 VDD 1.5q
.ends bias
