* R_T by hand: a capacitor on the middle of R_T, so the path is no chain
.subckt timing DRV RAMP VH VL VDD VSS
XR1 DRV t1 VSS rppd w=0.5u l=51.2u m=1 b=0
XC2 t1 VSS cap_cmim w=10u l=10u m=1
XR2 t1 RAMP VSS rppd w=0.5u l=51.2u m=1 b=0
.ends
