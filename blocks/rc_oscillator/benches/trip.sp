* trip-point bench: the loop is broken at ramp, which is servoed until one comparator's output sits at mid-rail
* The caller places the block's cells at the top level and sets trip_output
* (the net of the judged comparator's OUT) and trip_drive (0 at the trip
* point, 1 with the output driven high) before this control block runs.
vdd vdd 0 {vdd}
vss vss 0 0
vcoarse ramp fine 0
vfine fine 0 0

.control
set num_threads=1
op
let top = v(vdd)
let half = v(vdd) / 2
set mid = "$&half"
set high = "$&top"
set low = 0

* ends of the search
alter vcoarse dc = $low
op
let out = v($trip_output)
set out_low = "$&out"
alter vcoarse dc = $high
op
let out = v($trip_output)
set out_high = "$&out"
let swing = ($out_high - $mid) * ($out_low - $mid)
if swing >= 0
  echo "error: $trip_output does not cross mid-rail for ramp from 0 to $high V"
  quit 1
end

* A printed vector keeps six digits, so the bisection runs on vcoarse down to
* about 0.2 mV and then on vfine in series with it.
repeat 14
  let x = ($low + $high) / 2
  set probe = "$&x"
  alter vcoarse dc = $probe
  op
  let side = (v($trip_output) - $mid) * ($out_high - $mid)
  if side > 0
    set high = "$probe"
  else
    set low = "$probe"
  end
end
alter vcoarse dc = $low
let width = $high - $low
set high = "$&width"
set low = 0
repeat 26
  let x = ($low + $high) / 2
  set probe = "$&x"
  alter vfine dc = $probe
  op
  let side = (v($trip_output) - $mid) * ($out_high - $mid)
  if side > 0
    set high = "$probe"
  else
    set low = "$probe"
  end
end
alter vfine dc = $low
op

* In the last microvolts of the search op can find two solutions for one ramp
* voltage (set at 0.08 V or at 1.69 V at slow_cold), so the output is read
* where the last step left it, and its level is printed with the trip point.
let trip_level = v($trip_output) / v(vdd)
print trip_level
let trip_ramp = v(ramp)
print trip_ramp

* output high: 20 mV past the trip point, on the side that raises the output
if $trip_drive = 1
  let lift = 0.02
  if $out_high < $mid
    let lift = -0.02
  end
  let shifted = v(ramp) - $low + lift
  set shifted = "$&shifted"
  alter vcoarse dc = $shifted
  op
  let level = v($trip_output) / v(vdd)
  if level < 0.9
    echo "error: $trip_output stays at $&level of the supply with the ramp past the trip point"
    quit 1
  end
end
.endc
