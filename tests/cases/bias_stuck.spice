* Stand-in bias cell whose VBN never leaves VSS.
.param ramp_us=1
.subckt bias VBN VDD VSS
r1 VBN VSS 1meg
r2 VDD x 1meg
r3 x VSS 1meg
.ends
