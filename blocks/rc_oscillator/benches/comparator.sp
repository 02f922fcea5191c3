* comparator bench: trip-point offset, ramp delays and current of comparator_h and comparator_l

* supplies, one per comparator so that each current is seen alone
vddh vddh 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
vmid mid 0 {vdd/2}

* bias: 1 uA into a diode-connected hv_nmos, as the block's bias branch will give
ibias vddb vbn 1u
xmbias vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* references at the two thresholds
vrefh refh 0 {vdd*2/3}
vrefl refl 0 {vdd/3}

* The ramp is written relative to each reference, so it crosses it at 300 ns (up for
* comparator_h, down for comparator_l) and at 800 ns, at 1.5 V/us. That lies between the
* oscillator's own slopes at the thresholds at slow_cold and at tt, and matches neither.
vramph ramph refh dc 0 pwl(0 -0.3 100n -0.3 500n 0.3 600n 0.3 1000n -0.3)
vrampl rampl refl dc 0 pwl(0 0.3 100n 0.3 500n -0.3 600n -0.3 1000n 0.3)

* comparators as the oscillator uses them
xh ramph refh outh vbn vddh 0 comparator_h
xl refl rampl outl vbn vddl 0 comparator_l
clh outh 0 10f
cll outl 0 10f

.control
set num_threads=1

* offsets are the ramp's distance from its reference at the trip
dc vramph -0.05 0.05 0.0001
meas dc trip_h when v(outh)=v(mid) cross=1
let offset_h_mv = 1000*trip_h
print offset_h_mv

dc vrampl -0.05 0.05 0.0001
meas dc trip_l when v(outl)=v(mid) cross=1
let offset_l_mv = 1000*trip_l
print offset_l_mv

tran 0.2n 1.1u
meas tran edge_rh when v(outh)=v(mid) rise=1
meas tran edge_fh when v(outh)=v(mid) fall=1
meas tran edge_rl when v(outl)=v(mid) rise=1
meas tran edge_fl when v(outl)=v(mid) fall=1
meas tran ih avg i(vddh) from=0 to=1.1u
meas tran il avg i(vddl) from=0 to=1.1u
let rise_h_ns = 1e9*(edge_rh - 300n)
let fall_h_ns = 1e9*(edge_fh - 800n)
let rise_l_ns = 1e9*(edge_rl - 300n)
let fall_l_ns = 1e9*(edge_fl - 800n)
let idd_h_ua = -1e6*ih
let idd_l_ua = -1e6*il
print rise_h_ns
print fall_h_ns
print rise_l_ns
print fall_l_ns
print idd_h_ua
print idd_l_ua
.endc
.end
