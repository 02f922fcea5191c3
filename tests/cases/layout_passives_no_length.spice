* resistor with no l
.subckt cell A B VSS
XR1 A B VSS rppd w=0.5u m=1 b=0
.ends
