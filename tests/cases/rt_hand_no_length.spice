* R_T by hand: a unit without its length
.subckt timing DRV RAMP VH VL VDD VSS
XR1 DRV RAMP VSS rppd w=0.5u m=1 b=0
.ends
