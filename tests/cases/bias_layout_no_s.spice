* The resistor hangs from VBN, and there is no net s
.subckt bias VBN VDD VSS
XR1 VBN VSS VSS rppd l=10.24u w=0.5u
Cw0 VBN VSS 2f
.ends bias
