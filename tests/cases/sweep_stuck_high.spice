* stand-in oscillator: 1 MHz, but its output stays low above 3.5 V or above 100 degC
.subckt rc_oscillator VDD VSS OUT
bout OUT VSS v = (v(VDD,VSS) > 3.5 || temper > 100) ? 0 : v(VDD,VSS)/2*(1 + tanh(20*sin(2*pi*1e6*time)))
.ends
