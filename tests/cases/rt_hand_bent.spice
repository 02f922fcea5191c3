* R_T by hand: a bent unit (b=1), which the sum does not take
.subckt timing DRV RAMP VH VL VDD VSS
XR1 DRV RAMP VSS rppd w=0.5u l=51.2u m=1 b=1
.ends
