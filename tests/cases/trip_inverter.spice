* trip: three hv inverters from ramp, a smooth crossing
xp1 a ramp vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xn1 a ramp 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xp2 b a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xn2 b a 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xp3 out b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xn3 out b 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
