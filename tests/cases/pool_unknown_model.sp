* pool: a transistor of a model the kit does not have
.lib cornerMOShv.lib mos_tt

vd d 0 dc 1.5
vg g 0 dc 1.2
xm1 d g 0 0 sg13_hv_nmoz w=1u l=1u ng=1 m=1

.control
op
let id = -i(vd)
print id
.endc
.end
