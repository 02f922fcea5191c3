* stand-in oscillator for the edges bench with clean latch inputs, VH 5 mV high and VL 3 mV low
.subckt rc_oscillator VDD VSS OUT
vout OUT VSS pulse(0 {vdd} 1.2u 1n 1n 0.5u 1.25u)
vrst rst VSS pulse(0 {vdd} 1.7u 1n 1n 50n 1.25u)
vset set VSS pulse(0 {vdd} 1.15u 1n 1n 50n 1.25u)
vramp ramp VSS pulse(1.0 2.3 0.2u 0.625u 0.625u 0 1.25u)
vvh vh VSS {vdd*2/3 + 5m}
vvl vl VSS {vdd/3 - 3m}
.ends
