* trip: where three hv inverters cross mid-rail, by a plain dc sweep and its measure
.lib cornerMOShv.lib mos_tt
.param vdd=3.3
.include trip_inverter.spice
vdd vdd 0 {vdd}
vramp ramp 0 0

.control
dc vramp 0 3.3 0.1m
meas dc crossing when v(out)=1.65 fall=1
print crossing
.endc
.end
