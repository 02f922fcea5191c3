v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Set-reset latch, R_T driver and output buffer} -80 -380 0 0 0.4 0.4 {}
N -80 -300 300 -300 {}
N 300 -300 500 -300 {}
N 500 -300 820 -300 {}
N 820 -300 980 -300 {}
N 980 -300 1320 -300 {}
N -80 120 120 120 {}
N 120 120 300 120 {}
N 300 120 500 120 {}
N 500 120 680 120 {}
N 680 120 820 120 {}
N 820 120 980 120 {}
N 980 120 1320 120 {}
N -80 0 80 0 {}
N 120 -120 120 -30 {}
N 120 -120 300 -120 {}
N 120 30 120 120 {}
N 300 -170 300 -120 {}
N 300 -120 300 -30 {}
N 300 -300 300 -230 {}
N 300 30 300 120 {}
N 500 -170 500 -80 {}
N 500 -80 500 -30 {}
N 500 -300 500 -230 {}
N 500 30 500 120 {}
N 340 -200 360 -200 {}
N 360 -200 360 -80 {}
N 360 -80 360 0 {}
N 340 0 360 0 {}
N 440 -200 460 -200 {}
N 440 -200 440 -120 {}
N 440 -120 440 0 {}
N 440 0 460 0 {}
N 300 -120 440 -120 {}
N 360 -80 500 -80 {}
N 500 -80 680 -80 {}
N 680 -80 680 -30 {}
N 680 30 680 120 {}
N 620 0 640 0 {}
N 680 -80 760 -80 {}
N 760 -200 780 -200 {}
N 760 -200 760 -80 {}
N 760 -80 760 0 {}
N 760 0 780 0 {}
N 820 -170 820 -80 {}
N 820 -80 820 -30 {}
N 820 -300 820 -230 {}
N 820 30 820 120 {}
N 820 -80 920 -80 {}
N 920 -200 940 -200 {}
N 920 -200 920 -80 {}
N 920 -80 920 0 {}
N 920 0 940 0 {}
N 980 -170 980 -80 {}
N 980 -80 980 -30 {}
N 980 -300 980 -230 {}
N 980 30 980 120 {}
N 980 -80 1060 -80 {}
N 1260 -200 1280 -200 {}
N 1260 -200 1260 -80 {}
N 1260 -80 1260 0 {}
N 1260 0 1280 0 {}
N 1200 -80 1260 -80 {}
N 1320 -170 1320 -80 {}
N 1320 -80 1320 -30 {}
N 1320 -300 1320 -230 {}
N 1320 30 1320 120 {}
N 1320 -80 1400 -80 {}
C {ipin.sym} -80 0 0 0 {name=p1 lab=SET}
C {ipin.sym} -80 60 0 0 {name=p2 lab=RST}
C {opin.sym} 1400 -80 0 0 {name=p3 lab=DRV}
C {opin.sym} 1060 -80 0 0 {name=p4 lab=OUT}
C {iopin.sym} -80 -300 0 1 {name=p5 lab=VDD}
C {iopin.sym} -80 120 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -200 0 0 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -200 0 1 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 1 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 0 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=M7 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M8 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -200 0 0 {name=M11 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 210 -120 0 0 {name=l1 sig_type=std_logic lab=qb}
C {lab_wire.sym} 600 -80 0 0 {name=l2 sig_type=std_logic lab=q}
C {lab_wire.sym} 880 -80 0 0 {name=l3 sig_type=std_logic lab=ob}
C {lab_pin.sym} 620 0 0 0 {name=l4 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1200 -80 0 0 {name=l5 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 -200 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -200 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -200 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
