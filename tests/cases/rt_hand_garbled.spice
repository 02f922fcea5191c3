* R_T by hand: a length that is no number
.subckt timing DRV RAMP VH VL VDD VSS
XR1 DRV RAMP VSS rppd w=0.5u l=51.2q m=1 b=0
.ends
