* stand-in oscillator that starts so late that one whole cycle follows its third edge
.subckt rc_oscillator VDD VSS OUT
vout OUT VSS pulse(0 {vdd} 7u 1n 1n 0.5u 1.25u)
rload VDD VSS 330k
.ends
