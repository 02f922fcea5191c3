v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Timing: R_T, C_T and the threshold divider} -120 -520 0 0 0.4 0.4 {}
N -120 -440 300 -440 {}
N 300 -440 1060 -440 {}
N -120 600 0 600 {}
N 0 600 820 600 {}
N 820 600 1220 600 {}
N -120 -380 0 -380 {}
N 0 -380 0 -360 {}
N 0 -300 0 -290 {}
N 0 -230 0 -220 {}
N 0 -160 0 -150 {}
N 0 -90 0 -80 {}
N 0 -20 0 -10 {}
N 0 50 0 60 {}
N 0 120 0 130 {}
N 0 190 150 190 {}
N 150 120 150 130 {}
N 150 50 150 60 {}
N 150 -20 150 -10 {}
N 150 -80 220 -80 {}
N 220 -80 220 290 {}
N 120 290 160 290 {}
N 160 290 200 290 {}
N 200 290 220 290 {}
N 0 290 0 320 {}
N 50 290 50 320 {}
N 160 290 160 320 {}
N 200 290 200 320 {}
N 0 290 50 290 {}
N 50 290 120 290 {}
N 0 380 0 440 {}
N 0 440 0 600 {}
N 50 380 50 440 {}
N 0 440 50 440 {}
N 160 380 160 440 {}
N 0 440 50 440 {}
N 50 440 160 440 {}
N 200 380 200 440 {}
N 0 440 50 440 {}
N 50 440 160 440 {}
N 160 440 200 440 {}
N 300 -440 300 -300 {}
N 300 -240 300 -230 {}
N 300 -170 300 -160 {}
N 300 -100 300 -90 {}
N 300 -30 300 -20 {}
N 300 40 300 50 {}
N 300 110 300 120 {}
N 300 180 300 190 {}
N 300 250 300 260 {}
N 300 320 300 330 {}
N 300 390 300 400 {}
N 300 460 300 470 {}
N 560 -240 560 -230 {}
N 560 -170 560 -160 {}
N 560 -100 560 -90 {}
N 560 -30 560 -20 {}
N 560 40 560 50 {}
N 560 110 560 120 {}
N 560 180 560 190 {}
N 560 250 560 260 {}
N 560 320 560 330 {}
N 560 390 560 400 {}
N 560 460 560 470 {}
N 820 -240 820 -230 {}
N 820 -170 820 -160 {}
N 820 -100 820 -90 {}
N 820 -30 820 -20 {}
N 820 40 820 50 {}
N 820 110 820 120 {}
N 820 180 820 190 {}
N 820 250 820 260 {}
N 820 320 820 330 {}
N 820 390 820 400 {}
N 820 460 820 470 {}
N 300 530 300 570 {}
N 300 570 440 570 {}
N 440 -380 440 570 {}
N 440 -380 560 -380 {}
N 560 -380 560 -300 {}
N 560 -380 1060 -380 {}
N 1060 -380 1140 -380 {}
N 1140 -380 1300 -380 {}
N 560 530 560 570 {}
N 560 570 700 570 {}
N 700 -320 700 570 {}
N 700 -320 820 -320 {}
N 820 -320 820 -300 {}
N 820 -320 1140 -320 {}
N 1140 -320 1220 -320 {}
N 1220 -320 1300 -320 {}
N 820 530 820 600 {}
N 1220 -320 1220 -30 {}
N 1220 30 1220 600 {}
C {ipin.sym} -120 -380 0 0 {name=p1 lab=DRV}
C {opin.sym} 120 290 0 0 {name=p2 lab=RAMP}
C {opin.sym} 1300 -380 0 0 {name=p3 lab=VH}
C {opin.sym} 1300 -320 0 0 {name=p4 lab=VL}
C {iopin.sym} -120 -440 0 1 {name=p5 lab=VDD}
C {iopin.sym} -120 600 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -330 0 0 {name=R1 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=R2 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -190 0 0 {name=R3 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R4 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=R5 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=R6 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 90 0 0 {name=R7 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R8 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 150 160 2 0 {name=R45 w=0.5u l=2.05u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 150 90 2 0 {name=R46 w=0.5u l=2.05u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 150 20 2 0 {name=R47 w=0.5u l=2.05u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 150 -50 2 0 {name=R48 w=0.5u l=2.05u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 -270 0 0 {name=R9 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R10 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 -130 0 0 {name=R11 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=R12 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 10 0 0 {name=R13 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 80 0 0 {name=R14 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=R15 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 220 0 0 {name=R16 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 290 0 0 {name=R17 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 360 0 0 {name=R18 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 430 0 0 {name=R19 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R20 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 -270 0 0 {name=R21 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 -200 0 0 {name=R22 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 -130 0 0 {name=R23 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 -60 0 0 {name=R24 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 10 0 0 {name=R25 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 80 0 0 {name=R26 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 150 0 0 {name=R27 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 220 0 0 {name=R28 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 290 0 0 {name=R29 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 360 0 0 {name=R30 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 430 0 0 {name=R31 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 500 0 0 {name=R32 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 -270 0 0 {name=R33 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 -200 0 0 {name=R34 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 -130 0 0 {name=R35 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 -60 0 0 {name=R36 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 10 0 0 {name=R37 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 80 0 0 {name=R38 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 150 0 0 {name=R39 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 220 0 0 {name=R40 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 290 0 0 {name=R41 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 360 0 0 {name=R42 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 430 0 0 {name=R43 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 500 0 0 {name=R44 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 350 0 0 {name=C1 model=cap_cmim w=17.825u l=17.825u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 50 350 0 0 {name=C5 model=cap_cmim w=17.825u l=17.825u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 350 0 0 {name=C6 model=cap_cmim w=17.825u l=17.825u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 350 0 0 {name=C7 model=cap_cmim w=17.825u l=17.825u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1060 -410 0 0 {name=C2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1140 -350 0 0 {name=C3 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1220 0 0 0 {name=C4 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -290 0 0 {name=l1 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 -220 0 0 {name=l2 sig_type=std_logic lab=t2}
C {lab_pin.sym} 0 -150 0 0 {name=l3 sig_type=std_logic lab=t3}
C {lab_pin.sym} 0 -80 0 0 {name=l4 sig_type=std_logic lab=t4}
C {lab_pin.sym} 0 -10 0 0 {name=l5 sig_type=std_logic lab=t5}
C {lab_pin.sym} 0 60 0 0 {name=l6 sig_type=std_logic lab=t6}
C {lab_pin.sym} 0 130 0 0 {name=l7 sig_type=std_logic lab=t7}
C {lab_pin.sym} 0 190 0 0 {name=l8 sig_type=std_logic lab=t8}
C {lab_pin.sym} 150 120 0 1 {name=l9 sig_type=std_logic lab=t9}
C {lab_pin.sym} 150 50 0 1 {name=l10 sig_type=std_logic lab=t10}
C {lab_pin.sym} 150 -20 0 1 {name=l11 sig_type=std_logic lab=t11}
C {lab_pin.sym} 300 -230 0 0 {name=l12 sig_type=std_logic lab=h1}
C {lab_pin.sym} 300 -160 0 0 {name=l13 sig_type=std_logic lab=h2}
C {lab_pin.sym} 300 -90 0 0 {name=l14 sig_type=std_logic lab=h3}
C {lab_pin.sym} 300 -20 0 0 {name=l15 sig_type=std_logic lab=h4}
C {lab_pin.sym} 300 50 0 0 {name=l16 sig_type=std_logic lab=h5}
C {lab_pin.sym} 300 120 0 0 {name=l17 sig_type=std_logic lab=h6}
C {lab_pin.sym} 300 190 0 0 {name=l18 sig_type=std_logic lab=h7}
C {lab_pin.sym} 300 260 0 0 {name=l19 sig_type=std_logic lab=h8}
C {lab_pin.sym} 300 330 0 0 {name=l20 sig_type=std_logic lab=h9}
C {lab_pin.sym} 300 400 0 0 {name=l21 sig_type=std_logic lab=h10}
C {lab_pin.sym} 300 470 0 0 {name=l22 sig_type=std_logic lab=h11}
C {lab_pin.sym} 560 -230 0 0 {name=l23 sig_type=std_logic lab=m1}
C {lab_pin.sym} 560 -160 0 0 {name=l24 sig_type=std_logic lab=m2}
C {lab_pin.sym} 560 -90 0 0 {name=l25 sig_type=std_logic lab=m3}
C {lab_pin.sym} 560 -20 0 0 {name=l26 sig_type=std_logic lab=m4}
C {lab_pin.sym} 560 50 0 0 {name=l27 sig_type=std_logic lab=m5}
C {lab_pin.sym} 560 120 0 0 {name=l28 sig_type=std_logic lab=m6}
C {lab_pin.sym} 560 190 0 0 {name=l29 sig_type=std_logic lab=m7}
C {lab_pin.sym} 560 260 0 0 {name=l30 sig_type=std_logic lab=m8}
C {lab_pin.sym} 560 330 0 0 {name=l31 sig_type=std_logic lab=m9}
C {lab_pin.sym} 560 400 0 0 {name=l32 sig_type=std_logic lab=m10}
C {lab_pin.sym} 560 470 0 0 {name=l33 sig_type=std_logic lab=m11}
C {lab_pin.sym} 820 -230 0 0 {name=l34 sig_type=std_logic lab=l1}
C {lab_pin.sym} 820 -160 0 0 {name=l35 sig_type=std_logic lab=l2}
C {lab_pin.sym} 820 -90 0 0 {name=l36 sig_type=std_logic lab=l3}
C {lab_pin.sym} 820 -20 0 0 {name=l37 sig_type=std_logic lab=l4}
C {lab_pin.sym} 820 50 0 0 {name=l38 sig_type=std_logic lab=l5}
C {lab_pin.sym} 820 120 0 0 {name=l39 sig_type=std_logic lab=l6}
C {lab_pin.sym} 820 190 0 0 {name=l40 sig_type=std_logic lab=l7}
C {lab_pin.sym} 820 260 0 0 {name=l41 sig_type=std_logic lab=l8}
C {lab_pin.sym} 820 330 0 0 {name=l42 sig_type=std_logic lab=l9}
C {lab_pin.sym} 820 400 0 0 {name=l43 sig_type=std_logic lab=l10}
C {lab_pin.sym} 820 470 0 0 {name=l44 sig_type=std_logic lab=l11}
