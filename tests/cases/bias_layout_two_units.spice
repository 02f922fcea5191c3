* Two rppd units from s to VSS, as the schematic models them:
* 260 Ohm/sq x 10.24/0.512 + 2 x 35/0.5 Ohm = 5340 Ohm each, 10680 Ohm in all
.subckt bias VBN VDD VSS
XR1 s mid VSS rppd w=0.5u l=10.24u m=1 b=0
XR2 mid VSS VSS rppd w=0.5u l=10.24u m=1 b=0
.ends
