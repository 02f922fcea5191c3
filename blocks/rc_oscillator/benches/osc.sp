* osc bench: frequency, duty, supply current and start-up of rc_oscillator with a 1 pF load

vdd vdd 0 pwl(0 0 1u {vdd})
vmid mid 0 {vdd/2}
xdut vdd 0 out rc_oscillator
cload out 0 1p

.control
set num_threads=1

* The step is held at 0.5 ns. With 5 ns an earlier latch settled in the wrong state after a reset
* edge, and with 1 ns one run in 200 mismatch samples stopped on a NaN from a model evaluation.
tran 0.5n 11u 0 0.5n

let stop = time[length(time) - 1]
if stop < 10.999u
  echo "error: the transient stopped at $&stop s"
  quit 1
end

* edges are counted from the end of the supply ramp; a measure that finds no edge leaves -1
let first = -1
let second = -1
let last = -1
meas tran first when v(out)=v(mid) rise=3 td=1u
meas tran second when v(out)=v(mid) rise=4 td=1u
meas tran last when v(out)=v(mid) rise=last td=1u
if second < 0
  echo "error: fewer than four rising edges of OUT after the supply ramp"
  quit 1
end
let cycles = floor((last - first)/(second - first) + 0.5)
if cycles < 2
  echo "error: only $&cycles whole cycles after the third rising edge"
  quit 1
end

* high time of each whole cycle from the third rising edge on
let high = 0
let k = 0
while k < cycles
  let edge = 3 + k
  meas tran rise_k when v(out)=v(mid) rise=$&edge td=1u
  meas tran fall_k when v(out)=v(mid) fall=1 from=$&rise_k
  let high = high + fall_k - rise_k
  let k = k + 1
end
let edge = 3 + cycles
meas tran end_k when v(out)=v(mid) rise=$&edge td=1u

meas tran iavg avg i(vdd) from=$&first to=$&end_k
meas tran restart when v(out)=v(mid) rise=2 td=1u

let freq_mhz = 1e-6*cycles/(end_k - first)
let duty_pct = 100*high/(end_k - first)
let idd_ua = -1e6*iavg
let startup_us = 1e6*(restart - 1u)
print freq_mhz
print duty_pct
print idd_ua
print startup_us
.endc
.end
