v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 60 0 80 0 {}
L 4 0 -40 0 -60 {}
L 4 0 40 0 60 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBN dir=out sim_pinnumber=1}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout sim_pinnumber=2}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout sim_pinnumber=3}
T {VBN} 55 -7 0 1 0.2 0.2 {}
T {VDD} 0 -37 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 23 0 0 0.2 0.2 {hcenter=true}
T {@symname} 60 48 0 1 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
