* supply bench: frequency change of rc_oscillator over 3.0, 3.3 and 3.6 V, 1 pF load

.param vsup = {vdd}
vdd vdd 0 pwl(0 0 1u {vsup})
vmid mid 0 {vsup/2}
xdut vdd 0 out rc_oscillator
cload out 0 1p

.control
set num_threads=1

* The row's corners are all at 3.3 V, so the three supplies are written out.
* Each supply is a fresh transient as in the osc bench, with its frequency measure.
foreach vs 3.0 3.3 3.6
  alterparam vsup = $vs
  reset
  tran 0.5n 11u 0 0.5n

  let stop = time[length(time) - 1]
  if stop < 10.999u
    echo "error: the transient at $vs V stopped at $&stop s"
    quit 1
  end
  let first = -1
  let second = -1
  let last = -1
  meas tran first when v(out)=v(mid) rise=3 td=1u
  meas tran second when v(out)=v(mid) rise=4 td=1u
  meas tran last when v(out)=v(mid) rise=last td=1u
  if second < 0
    echo "error: fewer than four rising edges of OUT after the supply ramp at $vs V"
    quit 1
  end
  let cycles = floor((last - first)/(second - first) + 0.5)
  if cycles < 2
    echo "error: only $&cycles whole cycles after the third rising edge at $vs V"
    quit 1
  end
  let edge = 3 + cycles
  meas tran end_k when v(out)=v(mid) rise=$&edge td=1u
  let freq_mhz = 1e-6*cycles/(end_k - first)
  set freq_$vs = "$&freq_mhz"
end

compose frequencies values $freq_3.0 $freq_3.3 $freq_3.6
let freq_3v0_mhz = frequencies[0]
let freq_3v3_mhz = frequencies[1]
let freq_3v6_mhz = frequencies[2]
let freq_change_pct = 100*(vecmax(frequencies) - vecmin(frequencies))/frequencies[1]
print freq_3v0_mhz
print freq_3v3_mhz
print freq_3v6_mhz
print freq_change_pct
.endc
.end
