* R_T by hand: one rppd unit of 100 squares of the drawn width plus its width offset
.subckt timing DRV RAMP VH VL VDD VSS
XR1 DRV RAMP VSS rppd w=0.5u l=51.2u m=1 b=0
XR2 VDD VH VSS rppd w=0.5u l=240u m=1 b=0
XR3 VH VL VSS rppd w=0.5u l=240u m=1 b=0
XR4 VL VSS VSS rppd w=0.5u l=240u m=1 b=0
XC1 RAMP VSS cap_cmim w=35.7u l=35.7u m=1
.ends
