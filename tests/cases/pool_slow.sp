* pool: one hv nmos, a long gate sweep before its operating point
.lib cornerMOShv.lib mos_tt

vd d 0 dc 1.5
vg g 0 dc 2.0
xm1 d g 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1

.control
dc vg 0 3.3 0.00005
destroy all
op
let id = -i(vd)
let vgs = v(g)
print id
print vgs
.endc
.end
