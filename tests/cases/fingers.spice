* finger widths at and just past the hv limits of 0.3 and 10 um
.subckt fingers D G S B
XLOW D G S B sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XBELOW D G S B sg13_hv_nmos w=0.29u l=0.45u ng=1 m=1
XHIGH D G S B sg13_hv_pmos w=20u l=0.45u ng=2 m=1
XABOVE D G S B sg13_hv_pmos
+ w=20.02u l=0.45u ng=2 m=1
.ends
