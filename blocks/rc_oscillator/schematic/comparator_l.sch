v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lower-threshold comparator: PMOS pair, NMOS mirror load, NMOS second stage, inverter} -200 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=INN}
C {opin.sym} -220 -220 0 0 {name=p3 lab=OUT}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=VBN}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M2 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 -100 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -130 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M3 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M4 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=M5 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 -300 0 0 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 120 -330 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M6 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 100 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M7 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l25 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 -100 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 -130 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 -100 0 0 {name=l30 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 -130 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 100 0 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 130 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l37 sig_type=std_logic lab=pb}
C {lab_pin.sym} 780 100 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 130 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=M11 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 780 -100 0 0 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 -130 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -100 0 1 {name=l44 sig_type=std_logic lab=VDD}
