* continuation before any card
+ w=1u
XM1 A B VSS VSS sg13_hv_nmos l=0.45u ng=1 m=1
