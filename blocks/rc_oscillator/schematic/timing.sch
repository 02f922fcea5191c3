v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Timing: R_T, C_T and the threshold divider} -120 -520 0 0 0.4 0.4 {}
N -120 -440 300 -440 {}
N 300 -440 1060 -440 {}
N -120 440 0 440 {}
N 0 440 820 440 {}
N 820 440 1220 440 {}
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
N 120 290 220 290 {}
N 0 290 0 320 {}
N 0 290 120 290 {}
N 0 380 0 440 {}
N 300 -440 300 -300 {}
N 300 -240 300 -220 {}
N 300 -160 300 -140 {}
N 300 -80 300 -60 {}
N 300 0 300 20 {}
N 300 80 300 100 {}
N 560 -240 560 -220 {}
N 560 -160 560 -140 {}
N 560 -80 560 -60 {}
N 560 0 560 20 {}
N 560 80 560 100 {}
N 820 -240 820 -220 {}
N 820 -160 820 -140 {}
N 820 -80 820 -60 {}
N 820 0 820 20 {}
N 820 80 820 100 {}
N 300 160 300 180 {}
N 300 180 440 180 {}
N 440 -380 440 180 {}
N 440 -380 560 -380 {}
N 560 -380 560 -300 {}
N 560 -380 1060 -380 {}
N 1060 -380 1140 -380 {}
N 1140 -380 1300 -380 {}
N 560 160 560 180 {}
N 560 180 700 180 {}
N 700 -320 700 180 {}
N 700 -320 820 -320 {}
N 820 -320 820 -300 {}
N 820 -320 1140 -320 {}
N 1140 -320 1220 -320 {}
N 1220 -320 1300 -320 {}
N 820 160 820 440 {}
N 1220 -320 1220 -30 {}
N 1220 30 1220 440 {}
C {ipin.sym} -120 -380 0 0 {name=p1 lab=DRV}
C {opin.sym} 120 290 0 0 {name=p2 lab=RAMP}
C {opin.sym} 1300 -380 0 0 {name=p3 lab=VH}
C {opin.sym} 1300 -320 0 0 {name=p4 lab=VL}
C {iopin.sym} -120 -440 0 1 {name=p5 lab=VDD}
C {iopin.sym} -120 440 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -330 0 0 {name=R1 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=R2 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -190 0 0 {name=R3 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R4 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=R5 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=R6 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 90 0 0 {name=R7 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R8 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 150 160 2 0 {name=R27 w=0.5u l=2.05u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 150 90 2 0 {name=R28 w=0.5u l=2.05u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 150 20 2 0 {name=R29 w=0.5u l=2.05u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 150 -50 2 0 {name=R30 w=0.5u l=2.05u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 -270 0 0 {name=R9 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 -190 0 0 {name=R10 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 -110 0 0 {name=R11 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 -30 0 0 {name=R12 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 50 0 0 {name=R13 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 130 0 0 {name=R14 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 -270 0 0 {name=R15 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 -190 0 0 {name=R16 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 -110 0 0 {name=R17 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 -30 0 0 {name=R18 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 50 0 0 {name=R19 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 130 0 0 {name=R20 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 -270 0 0 {name=R21 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 -190 0 0 {name=R22 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 -110 0 0 {name=R23 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 -30 0 0 {name=R24 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 50 0 0 {name=R25 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 130 0 0 {name=R26 w=0.5u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 350 0 0 {name=C1 model=cap_cmim w=35.7u l=35.7u m=1 spiceprefix=X}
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
C {lab_pin.sym} 300 -150 0 0 {name=l13 sig_type=std_logic lab=h2}
C {lab_pin.sym} 300 -70 0 0 {name=l14 sig_type=std_logic lab=h3}
C {lab_pin.sym} 300 10 0 0 {name=l15 sig_type=std_logic lab=h4}
C {lab_pin.sym} 300 90 0 0 {name=l16 sig_type=std_logic lab=h5}
C {lab_pin.sym} 560 -230 0 0 {name=l17 sig_type=std_logic lab=m1}
C {lab_pin.sym} 560 -150 0 0 {name=l18 sig_type=std_logic lab=m2}
C {lab_pin.sym} 560 -70 0 0 {name=l19 sig_type=std_logic lab=m3}
C {lab_pin.sym} 560 10 0 0 {name=l20 sig_type=std_logic lab=m4}
C {lab_pin.sym} 560 90 0 0 {name=l21 sig_type=std_logic lab=m5}
C {lab_pin.sym} 820 -230 0 0 {name=l22 sig_type=std_logic lab=l1}
C {lab_pin.sym} 820 -150 0 0 {name=l23 sig_type=std_logic lab=l2}
C {lab_pin.sym} 820 -70 0 0 {name=l24 sig_type=std_logic lab=l3}
C {lab_pin.sym} 820 10 0 0 {name=l25 sig_type=std_logic lab=l4}
C {lab_pin.sym} 820 90 0 0 {name=l26 sig_type=std_logic lab=l5}
