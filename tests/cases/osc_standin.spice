* stand-in oscillator: 0.8 MHz, 0.501 us high at VDD/2, first edge at 1.2 us, 10 uA from VDD
.subckt rc_oscillator VDD VSS OUT
vout OUT VSS pulse(0 {vdd} 1.2u 1n 1n 0.5u 1.25u)
rload VDD VSS 330k
.ends
