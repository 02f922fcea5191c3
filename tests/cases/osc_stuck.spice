* stand-in oscillator whose output never leaves VSS
.subckt rc_oscillator VDD VSS OUT
rout OUT VSS 1k
.ends
