* The stand-in's units as the schematic models them: 5340 Ohm for each rppd unit and
* 1360 x 2.1/0.42 + 2 x 80/0.5 = 7120 Ohm for the rhigh unit
.subckt timing DRV RAMP VH VL VDD VSS
XR1 DRV t8 VSS rppd w=0.5u l=10.24u m=1 b=0
XR2 t8 RAMP VSS rhigh w=0.5u l=2.1u m=1 b=0
XR3 VDD VH VSS rppd w=0.5u l=10.24u m=1 b=0
XR4 VH VL VSS rppd w=0.5u l=10.24u m=1 b=0
XR5 VL VSS VSS rppd w=0.5u l=10.24u m=1 b=0
.ends
