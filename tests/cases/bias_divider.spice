* Stand-in bias cell with no capacitance: VBN is a quarter of VDD at every instant.
.param ramp_us=1
.subckt bias VBN VDD VSS
r1 VDD VBN 3meg
r2 VBN VSS 1meg
r3 VDD x 1meg
r4 x VSS 1meg
.ends
