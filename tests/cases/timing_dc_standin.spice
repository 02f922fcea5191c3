* stand-in timing cell: R_T 300 kOhm, divider of 110, 100 and 90 kOhm from VDD
.subckt timing DRV RAMP VH VL VDD VSS
rt DRV RAMP 300k
rtop VDD VH 110k
rmid VH VL 100k
rbottom VL VSS 90k
.ends
