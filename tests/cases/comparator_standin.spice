* behavioural stand-ins with a known offset, delay and supply current
.subckt comparator_h INP INN OUT VBN VDD VSS
bcore core VSS v = {vdd/2*(1 + tanh(2000*(v(INP) - v(INN) - 5m)))}
tline core VSS far VSS z0=1k td=20n
rfar far VSS 1k
bout OUT VSS v = {v(far)}
rload VDD VSS 1meg
.ends
.subckt comparator_l INP INN OUT VBN VDD VSS
bcore core VSS v = {vdd/2*(1 + tanh(2000*(v(INP) - v(INN) - 5m)))}
tline core VSS far VSS z0=1k td=20n
rfar far VSS 1k
bout OUT VSS v = {v(far)}
rload VDD VSS 500k
.ends
