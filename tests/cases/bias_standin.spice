* Stand-in bias cell: VBN is a quarter of VDD through 3 MOhm and 1 MOhm with 1 pF on it, and x sits
* at half of VDD, so the normal point is 0.825 V and 2.475 uA at 3.3 V.
.param ramp_us=1
.subckt bias VBN VDD VSS
r1 VDD VBN 3meg
r2 VBN VSS 1meg
c1 VBN VSS 1p
r3 VDD x 1meg
r4 x VSS 1meg
.ends
