* transistor with no ng
.subckt cell D G S B
XM1 D G S B sg13_hv_nmos w=1u l=0.45u m=1
.ends
