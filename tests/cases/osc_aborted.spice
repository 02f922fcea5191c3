* stand-in oscillator with a node that has no solution after 10.99 us, just short of the 11 us transient
.subckt rc_oscillator VDD VSS OUT
vout OUT VSS pulse(0 {vdd} 1.2u 1n 1n 0.5u 1.25u)
bsing x VSS v = {time > 10.99u ? (v(x) > 0.5 ? 0 : 1) : 0}
rsing x VSS 1
.ends
