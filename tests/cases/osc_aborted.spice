* stand-in oscillator with a node that has no solution after 5 us, so the transient stops there
.subckt rc_oscillator VDD VSS OUT
vout OUT VSS pulse(0 {vdd} 1.2u 1n 1n 0.5u 1.25u)
bsing x VSS v = {time > 5u ? (v(x) > 0.5 ? 0 : 1) : 0}
rsing x VSS 1
.ends
