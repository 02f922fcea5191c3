* stand-in timing cell: R_T 300 kOhm with 5 % after t8, divider of 90, 100 and 110 kOhm from VDD
.subckt timing DRV RAMP VH VL VDD VSS
rt1 DRV t8 285k
rt2 t8 RAMP 15k
rtop VDD VH 90k
rmid VH VL 100k
rbottom VL VSS 110k
.ends
