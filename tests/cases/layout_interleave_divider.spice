* a three-segment divider with a capacitor across each segment and a switch
.subckt divider VDD VH VL VSS
XR1 VDD h1 VSS rppd w=0.5u l=84u
XR2 h1 VH VSS rppd w=0.5u l=84u
XR3 VH m1 VSS rppd w=0.5u l=84u
XR4 VL m1 VSS rppd w=0.5u l=84u
XR5 VL l1 VSS rppd w=0.5u l=84u
XR6 l1 VSS VSS rppd w=0.5u l=84u
XC1 VDD VH cap_cmim w=18u l=18u
XC2 VH VL cap_cmim w=18u l=18u
XC3 VL VSS cap_cmim w=18u l=18u
XM1 VH VL VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends
