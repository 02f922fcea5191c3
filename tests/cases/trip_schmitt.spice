* trip: an hv Schmitt trigger from ramp, whose output jumps across mid-rail
xp1 p ramp vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xp2 out ramp p vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xp3 p out 0 vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xn1 n ramp 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xn2 out ramp n 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xn3 n out vdd 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
