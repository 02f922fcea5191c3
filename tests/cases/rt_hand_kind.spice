* R_T by hand: an rsil unit on the path, a kind the sum does not know
.subckt timing DRV RAMP VH VL VDD VSS
XR1 DRV t1 VSS rppd w=0.5u l=51.2u m=1 b=0
XR2 t1 RAMP VSS rsil w=0.5u l=4.2u m=1 b=0
.ends
