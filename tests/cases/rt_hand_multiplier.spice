* R_T by hand: m=2 on the unit, which the sum does not take
.subckt timing DRV RAMP VH VL VDD VSS
XR1 DRV RAMP VSS rppd w=0.5u l=51.2u m=2 b=0
.ends
