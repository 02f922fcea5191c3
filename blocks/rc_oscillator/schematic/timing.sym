v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -80 0 -100 0 {}
L 4 80 0 100 0 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 0 -80 0 -100 {}
L 4 0 80 0 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=DRV dir=in sim_pinnumber=1}
B 5 97.5 -2.5 102.5 2.5 {name=RAMP dir=out sim_pinnumber=2}
B 5 97.5 -42.5 102.5 -37.5 {name=VH dir=out sim_pinnumber=3}
B 5 97.5 37.5 102.5 42.5 {name=VL dir=out sim_pinnumber=4}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=5}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=6}
T {DRV} -75 -7 0 0 0.2 0.2 {}
T {RAMP} 75 -7 0 1 0.2 0.2 {}
T {VH} 75 -47 0 1 0.2 0.2 {}
T {VL} 75 33 0 1 0.2 0.2 {}
T {VDD} 0 -77 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 63 0 0 0.2 0.2 {hcenter=true}
T {@symname} 80 88 0 1 0.2 0.2 {}
T {@name} -80 -100 0 0 0.2 0.2 {}
