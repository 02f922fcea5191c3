* A capacitor value that is no number
.subckt timing DRV RAMP VH VL VDD VSS
X1 DRV t8 VSS rppd l=10.24u w=0.5u postsim=1
X2 t8 RAMP VSS rhigh l=2.1u w=0.5u postsim=1
Cw0 RAMP VSS 0.9f
Cw1 VH__label2xt0 VSS 1.6z
.ends
