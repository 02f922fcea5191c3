* stand-in timing cell: R_T 300 kOhm with 10 % after t8, divider of 110, 100 and 90 kOhm from VDD
.subckt timing DRV RAMP VH VL VDD VSS
rt1 DRV t8 270k
rt2 t8 RAMP 30k
rtop VDD VH 110k
rmid VH VL 100k
rbottom VL VSS 90k
.ends
