* A bias cell without VBN
.subckt bias VDD VSS
XR1 s VSS VSS rppd l=10.24u w=0.5u
Cw0 s VSS 2f
.ends bias
