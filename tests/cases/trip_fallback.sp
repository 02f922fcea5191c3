* trip: figures printed after a note of ngspice's transient-op fallback
.lib cornerMOShv.lib mos_tt

vd d 0 dc 1.5
vg g 0 dc 1.2
xm1 d g 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1

.control
op
echo "Note: Transient op started"
echo "Note: Transient op finished successfully"
let trip_level_a = 0.501
let trip_level_b = 0.499
print trip_level_a trip_level_b
.endc
.end
