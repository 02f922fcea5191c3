* stand-in oscillator: 1 MHz at 3.3 V and 27 degC, faster by 2 % per volt and 100 ppm per kelvin
.subckt rc_oscillator VDD VSS OUT
bout OUT VSS v = v(VDD,VSS)/2*(1 + tanh(20*sin(2*pi*1e6*(1 + 0.02*(v(VDD,VSS) - 3.3) + 1e-4*(temper - 27))*time)))
.ends
