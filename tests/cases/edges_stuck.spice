* stand-in oscillator for the edges bench whose output never leaves VSS
.subckt rc_oscillator VDD VSS OUT
rout OUT VSS 1k
rset set VSS 1k
rrst rst VSS 1k
rramp ramp VSS 1k
rvh vh VSS 1k
rvl vl VSS 1k
.ends
