* trip: two hv inverters from ramp, output high at the top of the ramp
xp1 a ramp vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xn1 a ramp 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xp2 out a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xn2 out a 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
