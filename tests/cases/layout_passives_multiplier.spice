* resistor with m=2
.subckt cell A B VSS
XR1 A B VSS rppd w=0.5u l=84u m=2 b=0
.ends
