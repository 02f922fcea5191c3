* bias start-up on a supply ramp of ramp_us microseconds from 0 V, the cell alone

vdd vdd 0 pwl(0 0 {ramp_us*1e-6} {vdd})
xbias vbn vdd 0 bias

.control
set num_threads=1
tran 2n 120u
let stop = time[length(time) - 1]
if stop < 119.999u
  echo "error: the transient stopped at $&stop s"
  quit 1
end

let vbn_end_v = v(vbn)[length(time) - 1]
meas tran idd_end avg i(vdd) from=115u to=120u
let idd_end_ua = -1e6*idd_end
print vbn_end_v
print idd_end_ua

* start-up is the supply at which VBN first passes 90 % of its final value; a VBN that
* never rises prints none
let vbn_90 = 0.9*vbn_end_v
let t_90 = -1
meas tran t_90 when v(vbn)=vbn_90 rise=1
if t_90 > 0
  meas tran startup_vdd_v find v(vdd) at=t_90
  let startup_us = 1e6*t_90
  print startup_us
  print startup_vdd_v
end
.endc
.end
