* stand-in timing cell: R_T 300 kOhm, divider of 90, 100 and 110 kOhm from VDD
.subckt timing DRV RAMP VH VL VDD VSS
rt DRV RAMP 300k
rtop VDD VH 90k
rmid VH VL 100k
rbottom VL VSS 110k
.ends
