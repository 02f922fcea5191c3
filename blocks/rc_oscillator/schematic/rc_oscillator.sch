v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC relaxation oscillator, 3.3 V} -480 -480 0 0 0.4 0.4 {}
N 100 -40 140 -40 {}
N 140 -240 140 -40 {}
N 140 -240 320 -240 {}
N 100 0 200 0 {}
N 200 -200 200 0 {}
N 200 -200 320 -200 {}
N 200 0 200 160 {}
N 200 160 320 160 {}
N 100 40 140 40 {}
N 140 40 140 200 {}
N 140 200 320 200 {}
N 520 -200 560 -200 {}
N 560 -200 560 -20 {}
N 560 -20 580 -20 {}
N 520 200 560 200 {}
N 560 20 560 200 {}
N 560 20 580 20 {}
N 780 -20 880 -20 {}
N 780 20 820 20 {}
N 820 20 820 360 {}
N -160 360 820 360 {}
N -160 0 -160 360 {}
N -160 0 -100 0 {}
N -240 -240 -180 -240 {}
N -320 -320 -320 -300 {}
N 0 -120 0 -100 {}
N 420 -300 420 -280 {}
N 420 100 420 120 {}
N 680 -100 680 -80 {}
N -320 -180 -320 -160 {}
N 0 100 0 120 {}
N 420 -120 420 -100 {}
N 420 280 420 300 {}
N 680 80 680 100 {}
C {iopin.sym} -480 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -480 -360 0 0 {name=p2 lab=VSS}
C {opin.sym} 880 -20 0 0 {name=p3 lab=OUT}
C {blocks/rc_oscillator/schematic/bias.sym} -320 -240 0 0 {name=xbias}
C {blocks/rc_oscillator/schematic/timing.sym} 0 0 0 0 {name=xtiming}
C {blocks/rc_oscillator/schematic/comparator_h.sym} 420 -200 0 0 {name=xcmp_h}
C {blocks/rc_oscillator/schematic/comparator_l.sym} 420 200 0 0 {name=xcmp_l}
C {blocks/rc_oscillator/schematic/logic.sym} 680 0 0 0 {name=xlogic}
C {lab_wire.sym} 260 -240 0 0 {name=l1 sig_type=std_logic lab=vh}
C {lab_wire.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ramp}
C {lab_wire.sym} 260 200 0 0 {name=l3 sig_type=std_logic lab=vl}
C {lab_wire.sym} 550 -200 0 0 {name=l4 sig_type=std_logic lab=rst}
C {lab_wire.sym} 550 200 0 0 {name=l5 sig_type=std_logic lab=set}
C {lab_wire.sym} 340 360 0 0 {name=l6 sig_type=std_logic lab=drv}
C {lab_pin.sym} -180 -240 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 -160 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 240 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -320 -320 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -120 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 100 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -100 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -160 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 120 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
