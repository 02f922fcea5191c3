* stand-in oscillator whose driver is stuck high
.subckt rc_oscillator VDD VSS OUT
vdrv drv VSS 3.3
rt drv ramp 326.12k
ct ramp VSS 1.9174p
vvh vh VSS 2.2
vvl vl VSS 1.1
vrst rst VSS pulse(0 3.3 479.5n 1n 1n 100n 1u)
vset set VSS pulse(0 3.3 979.5n 1n 1n 100n 1u)
vout OUT VSS pulse(0 3.3 0 1n 1n 489n 1u)
.ends
