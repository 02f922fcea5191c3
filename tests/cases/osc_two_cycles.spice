* stand-in oscillator that starts late and leaves exactly two whole cycles after its third edge
.subckt rc_oscillator VDD VSS OUT
vout OUT VSS pulse(0 {vdd} 5.8u 1n 1n 0.5u 1.25u)
rload VDD VSS 330k
.ends
