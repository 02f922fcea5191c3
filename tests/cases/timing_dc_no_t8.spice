* stand-in timing cell whose R_T has no node t8
.subckt timing DRV RAMP VH VL VDD VSS
rt DRV RAMP 300k
rtop VDD VH 100k
rmid VH VL 100k
rbottom VL VSS 100k
.ends
