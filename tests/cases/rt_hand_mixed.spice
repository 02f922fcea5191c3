* R_T by hand: the rppd and rhigh units of the two cases above in series
.subckt timing DRV RAMP VH VL VDD VSS
XR1 DRV t1 VSS rppd w=0.5u l=51.2u m=1 b=0
XR2 t1 RAMP VSS rhigh w=0.5u l=4.2u m=1 b=0
XC1 RAMP VSS cap_cmim w=35.7u l=35.7u m=1
.ends
