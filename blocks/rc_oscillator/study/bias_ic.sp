* bias start-up from its zero-current state: VBN at VSS and the mirror gate x at VDD when the transient starts

vdd vdd 0 {vdd}
xbias vbn vdd 0 bias
.ic v(vbn)=0 v(xbias.x)={vdd}

.control
set num_threads=1

* the normal point, which the .ic does not touch
op
let vbn_normal_v = v(vbn)
let idd_normal_ua = -1e6*i(vdd)
print vbn_normal_v
print idd_normal_ua

tran 1n 20u
let stop = time[length(time) - 1]
if stop < 19.999u
  echo "error: the transient stopped at $&stop s"
  quit 1
end

* the supply current is averaged, because single points carry the capacitors' step currents
let vbn_start_v = v(vbn)[0]
let vbn_end_v = v(vbn)[length(time) - 1]
meas tran idd_end avg i(vdd) from=15u to=20u
let idd_end_ua = -1e6*idd_end
print vbn_start_v
print vbn_end_v
print idd_end_ua
.endc
.end
