* temperature bench: frequency drift of rc_oscillator over -40, 27 and 125 degC, 1 pF load

vdd vdd 0 pwl(0 0 1u {vdd})
vmid mid 0 {vdd/2}
xdut vdd 0 out rc_oscillator
cload out 0 1p

.control
set num_threads=1

* The row's corner is at 27 degC, so the three temperatures are written out.
* Each temperature is a fresh transient as in the osc bench, with its frequency measure.
foreach tc -40 27 125
  option temp = $tc
  tran 0.5n 11u 0 0.5n

  let stop = time[length(time) - 1]
  if stop < 10.999u
    echo "error: the transient at $tc degC stopped at $&stop s"
    quit 1
  end
  let first = -1
  let second = -1
  let last = -1
  meas tran first when v(out)=v(mid) rise=3 td=1u
  meas tran second when v(out)=v(mid) rise=4 td=1u
  meas tran last when v(out)=v(mid) rise=last td=1u
  if second < 0
    echo "error: fewer than four rising edges of OUT after the supply ramp at $tc degC"
    quit 1
  end
  let cycles = floor((last - first)/(second - first) + 0.5)
  if cycles < 2
    echo "error: only $&cycles whole cycles after the third rising edge at $tc degC"
    quit 1
  end
  let edge = 3 + cycles
  meas tran end_k when v(out)=v(mid) rise=$&edge td=1u
  let freq_mhz = 1e-6*cycles/(end_k - first)
  set freq_$tc = "$&freq_mhz"
end

compose frequencies values $freq_-40 $freq_27 $freq_125
let freq_cold_mhz = frequencies[0]
let freq_room_mhz = frequencies[1]
let freq_hot_mhz = frequencies[2]
let drift_pct = 100*(vecmax(frequencies) - vecmin(frequencies))/frequencies[1]
print freq_cold_mhz
print freq_room_mhz
print freq_hot_mhz
print drift_pct
.endc
.end
