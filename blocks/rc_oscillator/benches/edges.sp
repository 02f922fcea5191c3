* edges bench: runt pulses at the latch inputs and the thresholds at each decision of rc_oscillator

vdd vdd 0 pwl(0 0 1u {vdd})
vmid mid 0 {vdd/2}
xdut vdd 0 out rc_oscillator
cload out 0 1p

.control
set num_threads=1
* held at 0.5 ns as in the osc bench
tran 0.5n 11u 0 0.5n

let stop = time[length(time) - 1]
if stop < 10.999u
  echo "error: the transient stopped at $&stop s"
  quit 1
end

* window: from the third rising edge of OUT after the ramp to its last one
let first = -1
let last = -1
meas tran first when v(out)=v(mid) rise=3 td=1u
meas tran last when v(out)=v(mid) rise=last td=1u
if last <= first
  echo "error: OUT has no whole cycle after its third rising edge"
  quit 1
end

* Each input is counted where it rises through 0.3 V, so a runt that never reaches VDD/2 counts too.
let out_edges = 0
let set_edges = 0
let rst_edges = 0
let k = 1
while k <= 40
  let t_out = -1
  let t_set = -1
  let t_rst = -1
  meas tran t_out when v(out)=v(mid) rise=$&k
  meas tran t_set when v(xdut.set)=0.3 rise=$&k
  meas tran t_rst when v(xdut.rst)=0.3 rise=$&k
  if t_out >= first
    if t_out < last
      let out_edges = out_edges + 1
    end
  end
  if t_set >= first
    if t_set < last
      let set_edges = set_edges + 1
    end
  end
  if t_rst >= first
    if t_rst < last
      let rst_edges = rst_edges + 1
    end
  end
  let k = k + 1
end
let extra_latch_edges = set_edges + rst_edges - 2*out_edges

* thresholds where the ramp crosses them, against their DC fractions of VDD
meas tran up when v(xdut.ramp)=v(xdut.vh) rise=1 from=$&first
meas tran down when v(xdut.ramp)=v(xdut.vl) fall=1 from=$&first
meas tran vh_at find v(xdut.vh) at=$&up
meas tran vl_at find v(xdut.vl) at=$&down
meas tran vdd_at find v(vdd) at=$&up
let vh_error_mv = 1000*(vh_at - 2*vdd_at/3)
let vl_error_mv = 1000*(vl_at - vdd_at/3)

print out_edges
print extra_latch_edges
print vh_error_mv
print vl_error_mv
.endc
.end
