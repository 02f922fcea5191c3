* t8 hangs on a capacitor beside R_T instead of joining its two parts
.subckt timing DRV RAMP VH VL VDD VSS
X1 DRV mid VSS rppd l=10.24u w=0.5u postsim=1
X2 mid RAMP VSS rhigh l=2.1u w=0.5u postsim=1
X3 VDD VH VSS rppd l=10.24u w=0.5u postsim=1
X4 VH VL VSS rppd l=10.24u w=0.5u postsim=1
X5 VL VSS VSS rppd l=10.24u w=0.5u postsim=1
Cw0 RAMP t8 0.9f
.ends
