* R_T by hand: the chain stops at t1 and never reaches RAMP
.subckt timing DRV RAMP VH VL VDD VSS
XR1 DRV t1 VSS rppd w=0.5u l=51.2u m=1 b=0
XR2 t2 RAMP VSS rppd w=0.5u l=51.2u m=1 b=0
.ends
