* period bench: loop delays, ramp turning points and ramp duty of rc_oscillator, 1 pF load

vdd vdd 0 pwl(0 0 1u {vdd})
vmid mid 0 {vdd/2}
vlow low 0 {0.4*vdd}
vhigh high 0 {0.6*vdd}
xdut vdd 0 out rc_oscillator
cload out 0 1p

.control
set num_threads=1
tran 0.5n 11u 0 0.5n

* one whole cycle of the driver from its fifth rising edge after the supply ramp;
* a measure that finds no edge leaves -1
let drv_after = -1
let cross_h = -1
let cross_l = -1
meas tran drv_up when v(xdut.drv)=v(mid) rise=5 td=1u
meas tran drv_down when v(xdut.drv)=v(mid) fall=1 from=$&drv_up
meas tran drv_next when v(xdut.drv)=v(mid) rise=1 from=$&drv_down
meas tran drv_last when v(xdut.drv)=v(mid) fall=1 from=$&drv_next
meas tran drv_after when v(xdut.drv)=v(mid) rise=1 from=$&drv_last
if drv_after < 0
  echo "error: fewer than seven rising edges of the driver after the supply ramp"
  quit 1
end
let period_ns = 1e9*(drv_next - drv_up)
let driver_duty_pct = 100*(drv_down - drv_up)/(drv_next - drv_up)

* Loop delays from the ramp crossing a threshold to the driver crossing VDD/2. The latch
* flips before the slow comparator edge reaches VDD/2, so the split can be near zero.
meas tran cross_h when v(xdut.ramp)=v(xdut.vh) rise=1 from=$&drv_up
meas tran cross_l when v(xdut.ramp)=v(xdut.vl) fall=1 from=$&drv_down
if cross_h < 0 or cross_l < 0
  echo "error: the ramp does not cross both thresholds in the cycle"
  quit 1
end
meas tran rst_up when v(xdut.rst)=v(mid) rise=1 from=$&cross_h
meas tran set_up when v(xdut.set)=v(mid) rise=1 from=$&cross_l
let loop_h_ns = 1e9*(drv_down - cross_h)
let comparator_h_ns = 1e9*(rst_up - cross_h)
let loop_l_ns = 1e9*(drv_next - cross_l)
let comparator_l_ns = 1e9*(set_up - cross_l)

* The ramp turns a little after each driver edge, so each search runs from
* one driver edge to the next of the other sense.
meas tran ramp_peak max v(xdut.ramp) from=$&drv_up to=$&drv_next
meas tran peak_at max_at v(xdut.ramp) from=$&drv_up to=$&drv_next
meas tran ramp_floor min v(xdut.ramp) from=$&drv_down to=$&drv_last
meas tran floor_at min_at v(xdut.ramp) from=$&drv_down to=$&drv_last
meas tran peak_next_at max_at v(xdut.ramp) from=$&drv_next to=$&drv_after
let ramp_rise_ns = 1e9*(peak_next_at - floor_at)
let ramp_fall_ns = 1e9*(floor_at - peak_at)
let ramp_duty_pct = 100*ramp_rise_ns/(ramp_rise_ns + ramp_fall_ns)

* levels of the driver and the taps over the cycle
meas tran drv_high avg v(xdut.drv) from=$&drv_up to=$&drv_down
meas tran drv_low avg v(xdut.drv) from=$&drv_down to=$&drv_next
meas tran vh_level avg v(xdut.vh) from=$&drv_up to=$&drv_next
meas tran vl_level avg v(xdut.vl) from=$&drv_up to=$&drv_next

* Time constant of the ramp between 0.4 and 0.6 VDD, away from both decisions, taken
* against the driver's mean level in each half
meas tran up_low when v(xdut.ramp)=v(low) rise=1 from=$&drv_up
meas tran up_high when v(xdut.ramp)=v(high) rise=1 from=$&drv_up
meas tran down_high when v(xdut.ramp)=v(high) fall=1 from=$&drv_down
meas tran down_low when v(xdut.ramp)=v(low) fall=1 from=$&drv_down
let low_level = v(low)[0]
let high_level = v(high)[0]
let tau_rise_ns = 1e9*(up_high - up_low)/ln((drv_high - low_level)/(drv_high - high_level))
let tau_fall_ns = 1e9*(down_low - down_high)/ln((high_level - drv_low)/(low_level - drv_low))

print period_ns
print driver_duty_pct
print loop_h_ns
print comparator_h_ns
print loop_l_ns
print comparator_l_ns
print ramp_peak
print ramp_floor
print ramp_rise_ns
print ramp_fall_ns
print ramp_duty_pct
print drv_high
print drv_low
print vh_level
print vl_level
print tau_rise_ns
print tau_fall_ns
.endc
.end
