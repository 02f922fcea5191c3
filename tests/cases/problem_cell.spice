* a comparator, a divider leg and nothing else
.subckt cell IN REF OUT VDD VSS
xcmp IN REF OUT VDD VSS sense
xr1 OUT mid VSS rppd w=0.5u l=10u m=1 b=0
.ends

.subckt sense INP INN OUT VDD VSS
xm1 a INP t VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
xm2 OUT INN t VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
xm3 a a VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
xm4 OUT a VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
