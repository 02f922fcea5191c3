* R_T and the divider as an extraction writes them, with postsim=1 on every unit.
* rppd 0.5u/10.24u: 260 x 10.24/0.512 + 2 x 30.5/0.5 = 5322 Ohm. rhigh 0.5u/2.1u:
* 1360 x 2.1/0.42 + 2 x 75.5/0.5 = 7102 Ohm. R_T by hand is 12424 Ohm, of which 57.164 % lies
* after t8, and 100 Ohm of wiring around t8 makes it 12524 Ohm. ngspice gives about 4 Ohm
* more at 3.3 V, because rhigh's resistance rises with the field of 1.9 V over 2.1 um.
* The divider is 15966 Ohm.
* Wiring capacitance: RAMP 0.96725 fF (VL 0.05), VH 1.860194 fF (VDD 0.1, body1 0.160194),
* VL 1.85 fF.
.subckt timing DRV RAMP VH VL VDD VSS
X1 DRV t8__a_1t0 VSS__label1xt0 rppd l=10.24u w=0.5u postsim=1
Rw0 t8__a_1t0 t8 50
Rw1 t8 t8__a_2t0 50
X2 t8__a_2t0 RAMP__a_3t0 VSS__label1xt0 rhigh l=2.1u w=0.5u postsim=1
Rw2 RAMP__a_3t0 RAMP 0.001
X3 VDD VH VSS__label1xt0 rppd l=10.24u w=0.5u postsim=1
X4 VH VL VSS__label1xt0 rppd l=10.24u w=0.5u postsim=1
X5 VL VSS__label1xt0 VSS__label1xt0 rppd l=10.24u w=0.5u postsim=1
Rw3 VSS VSS__label1xt0 0.01
Cw0 RAMP VSS 0.91725f
Cw1 RAMP__a_3t0 VL 0.05f
Cw2 VH VSS 1.6f
Cw3 VDD VH 0.1f
Cw4 VH body1 0.160194f
Cw5 VL VSS 1.8f
Rfloat0 body1 0 1e15
.ends
