* stand-in oscillator: 0.8 MHz, starting so late above 3.5 V or above 100 degC that exactly two whole cycles follow its third edge
.subckt rc_oscillator VDD VSS OUT
.param late = 5.4875u
bout OUT VSS v = time < ((v(VDD,VSS) > 3.5 || temper > 100) ? late : 0) ? 0 :
+ v(VDD,VSS)/2*(1 + tanh(20*sin(2*pi*0.8e6*(time - ((v(VDD,VSS) > 3.5 || temper > 100) ? late : 0)) - pi/2)))
.ends
