* The cell is named otherwise
.subckt bias_core VBN VDD VSS
XR1 s VSS VSS rppd l=10.24u w=0.5u
Cw0 VBN VSS 2f
.ends bias_core
