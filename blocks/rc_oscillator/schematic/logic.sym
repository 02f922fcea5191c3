v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -80 20 -100 20 {}
L 4 -80 -20 -100 -20 {}
L 4 80 20 100 20 {}
L 4 80 -20 100 -20 {}
L 4 0 -60 0 -80 {}
L 4 0 60 0 80 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SET dir=in sim_pinnumber=1}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RST dir=in sim_pinnumber=2}
B 5 97.5 17.5 102.5 22.5 {name=DRV dir=out sim_pinnumber=3}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out sim_pinnumber=4}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=5}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=6}
T {SET} -75 13 0 0 0.2 0.2 {}
T {RST} -75 -27 0 0 0.2 0.2 {}
T {DRV} 75 13 0 1 0.2 0.2 {}
T {OUT} 75 -27 0 1 0.2 0.2 {}
T {VDD} 0 -57 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 43 0 0 0.2 0.2 {hcenter=true}
T {@symname} 80 68 0 1 0.2 0.2 {}
T {@name} -80 -80 0 0 0.2 0.2 {}
