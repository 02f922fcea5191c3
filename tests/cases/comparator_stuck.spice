* stand-ins whose outputs never leave VSS
.subckt comparator_h INP INN OUT VBN VDD VSS
rout OUT VSS 1k
.ends
.subckt comparator_l INP INN OUT VBN VDD VSS
rout OUT VSS 1k
.ends
