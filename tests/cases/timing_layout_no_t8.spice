* R_T as a single rppd unit, so there is no net t8
.subckt timing DRV RAMP VH VL VDD VSS
X1 DRV RAMP VSS rppd l=10.24u w=0.5u postsim=1
X3 VDD VH VSS rppd l=10.24u w=0.5u postsim=1
X4 VH VL VSS rppd l=10.24u w=0.5u postsim=1
X5 VL VSS VSS rppd l=10.24u w=0.5u postsim=1
Cw0 RAMP VSS 0.9f
.ends
