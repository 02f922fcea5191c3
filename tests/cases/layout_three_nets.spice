* transistor with three terminals
.subckt cell D G S
XM1 D G S sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
