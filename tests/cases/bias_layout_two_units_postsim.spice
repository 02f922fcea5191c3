* The two units as an extraction writes them. postsim=1 leaves 2 x 30.5/0.5 Ohm of ends,
* so each unit is 5322 Ohm, and 100 Ohm of wiring joins them: 10744 Ohm in all.
* The VBN capacitors sum to 1.70 fF, 1.2 to VSS and 0.5 to VDD.
.subckt bias VBN VDD VSS
X1 s mid__a_1t0 VSS__label4xt0 rppd l=10.24u w=0.5u postsim=1
Rw0 mid__a_1t0 mid 50
Rw1 mid mid__a_2t0 50
X2 mid__a_2t0 VSS__label4xt1 VSS__label4xt1 rppd l=10.24u w=0.5u postsim=1
Rw2 VSS VSS__label4xt0 0.01
Rw3 VSS VSS__label4xt1 0.01
Cw0 VBN VSS 1.2f
Cw1 VBN VDD 0.5f
.ends bias
