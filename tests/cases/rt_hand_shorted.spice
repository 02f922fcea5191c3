* R_T by hand: a unit with both ends on t1
.subckt timing DRV RAMP VH VL VDD VSS
XR1 DRV t1 VSS rppd w=0.5u l=51.2u m=1 b=0
XR2 t1 t1 VSS rppd w=0.5u l=51.2u m=1 b=0
.ends
