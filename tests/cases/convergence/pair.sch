v {xschem version=3.4.7 file_version=1.2}
G {}
N 0 -60 0 -20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M3 l=2u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M10 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -20 0 0 {name=l1 sig_type=std_logic lab=M1}
