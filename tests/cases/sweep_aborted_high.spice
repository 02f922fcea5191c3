* stand-in oscillator: 1 MHz, with a node that has no solution after 10.99 us above 3.5 V or above 100 degC
.subckt rc_oscillator VDD VSS OUT
bout OUT VSS v = v(VDD,VSS)/2*(1 + tanh(20*sin(2*pi*1e6*time)))
bsing x VSS v = {(v(VDD,VSS) > 3.5 || temper > 100) && time > 10.99u ? (v(x) > 0.5 ? 0 : 1) : 0}
rsing x VSS 1
.ends
