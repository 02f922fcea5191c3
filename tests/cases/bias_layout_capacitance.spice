* VBN wiring by hand: 2 + 3 + 0.5 + 0.25 + 1.5 = 7.25 fF over five capacitors
* (VSS 3.5, VDD 3, x 0.5, VBNX 0.25). Cw3 joins two VBN fragments and Cw5 has no end on VBN.
.subckt bias VBN VDD VSS
XR1 s VSS VSS rppd l=10.24u w=0.5u postsim=1
Rw0 VBN VBN__label5xt0 12.5
Cw0 VBN VSS 2f
Cw1 VBN__label5xt0 VDD__label3xt1 3e-15
Cw2 x__label0xt1 VBN__label5xt0 0.5f
Cw3 VBN VBN__label5xt0 7f
Cw4 VBNX VBN__label5xt0 0.25f
Cw5 VBNX VSS 11f
Cw6 VSS__label4xt2 VBN 1.5f
.ends bias
