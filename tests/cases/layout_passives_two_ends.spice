* resistor with no substrate terminal
.subckt cell A B
XR1 A B rppd w=0.5u l=84u m=1 b=0
.ends
