v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with start-up} -560 -500 0 0 0.4 0.4 {}
N -560 -400 -400 -400 {}
N -400 -400 0 -400 {}
N 0 -400 240 -400 {}
N -560 400 -400 400 {}
N -400 400 -200 400 {}
N -200 400 0 400 {}
N 0 400 240 400 {}
N 240 400 360 400 {}
N -400 -400 -400 -350 {}
N 0 -400 0 -350 {}
N 240 -400 240 -350 {}
N -400 -290 -400 -140 {}
N -400 -140 -400 -90 {}
N -400 -30 -400 400 {}
N -400 -140 -240 -140 {}
N -200 -220 -200 -170 {}
N -200 -220 0 -220 {}
N -200 -110 -200 400 {}
N -480 -320 -440 -320 {}
N -480 -320 -480 -140 {}
N -480 -140 -480 -60 {}
N -480 -60 -440 -60 {}
N -520 -140 -480 -140 {}
N 0 -290 0 -260 {}
N 0 -260 0 -220 {}
N 0 -220 0 -150 {}
N 40 -320 80 -320 {}
N 80 -320 200 -320 {}
N 80 -320 80 -260 {}
N 0 -260 80 -260 {}
N 240 -290 240 -190 {}
N 240 -190 240 -150 {}
N 40 -120 160 -120 {}
N 160 -120 200 -120 {}
N 160 -190 160 -120 {}
N 160 -190 240 -190 {}
N 240 -90 240 400 {}
N 0 -90 0 -60 {}
N 0 0 0 20 {}
N 0 80 0 100 {}
N 0 160 0 180 {}
N 0 240 0 260 {}
N 0 320 0 400 {}
N 240 -190 360 -190 {}
N 360 -190 480 -190 {}
N 360 -190 360 -130 {}
N 360 -70 360 400 {}
C {opin.sym} 480 -190 0 0 {name=p1 lab=VBN}
C {iopin.sym} -560 -400 0 1 {name=p2 lab=VDD}
C {iopin.sym} -560 400 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -120 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -120 0 1 {name=M2 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -320 0 1 {name=M3 l=4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -320 0 0 {name=M4 l=4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -320 0 0 {name=M5 l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -60 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 -140 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -30 0 0 {name=R1 w=0.5u l=84u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R2 w=0.5u l=84u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 130 0 0 {name=R3 w=0.5u l=84u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 210 0 0 {name=R4 w=0.5u l=84u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 290 0 0 {name=R5 w=0.5u l=84u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 360 -100 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} -520 -140 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_wire.sym} -300 -140 0 0 {name=l2 sig_type=std_logic lab=st}
C {lab_wire.sym} -100 -220 0 0 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 -75 0 0 {name=l4 sig_type=std_logic lab=s}
C {lab_pin.sym} 0 10 0 0 {name=l5 sig_type=std_logic lab=r1}
C {lab_pin.sym} 0 90 0 0 {name=l6 sig_type=std_logic lab=r2}
C {lab_pin.sym} 0 170 0 0 {name=l7 sig_type=std_logic lab=r3}
C {lab_pin.sym} 0 250 0 0 {name=l8 sig_type=std_logic lab=r4}
C {lab_wire.sym} 420 -190 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -400 -320 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -320 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -320 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -60 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 -140 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -120 0 0 {name=l16 sig_type=std_logic lab=VSS}
