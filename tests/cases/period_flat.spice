* stand-in oscillator whose ramp sits at mid-supply and never crosses either threshold
.subckt rc_oscillator VDD VSS OUT
vdrv drv VSS pulse(0 3.3 0 1n 1n 489n 1u)
vramp ramp VSS 1.65
vvh vh VSS 2.2
vvl vl VSS 1.1
vrst rst VSS pulse(0 3.3 479.5n 1n 1n 100n 1u)
vset set VSS pulse(0 3.3 979.5n 1n 1n 100n 1u)
vout OUT VSS pulse(0 3.3 0 1n 1n 489n 1u)
.ends
