* stand-in oscillator: slowest at 3.3 V and 27 degC (1 MHz), faster to both sides of each
.subckt rc_oscillator VDD VSS OUT
bout OUT VSS v = v(VDD,VSS)/2*(1 + tanh(20*sin(2*pi*1e6*(1 + 0.1*(v(VDD,VSS) - 3.3)^2 + 1e-6*(temper - 27)^2)*time)))
.ends
