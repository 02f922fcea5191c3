* R_T by hand: one rhigh unit of 10 effective squares, written from RAMP to DRV
.subckt timing DRV RAMP VH VL VDD VSS
XC1 RAMP VSS cap_cmim w=35.7u l=35.7u m=1
XR1 RAMP DRV VSS rhigh w=0.5u l=4.2u m=1 b=0
.ends
