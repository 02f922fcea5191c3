* trip-point bench: the loop is broken at ramp, which is swept until one comparator's output crosses mid-rail
* The caller places the block's cells at the top level, sets trip_output (the
* net of the judged comparator's OUT) and trip_drive (0 at the trip point, 1
* with the output driven high), and saves every node and the device figures it
* reads, before this control block runs.
vdd vdd 0 {vdd}
vss vss 0 0
vcoarse ramp fine 0
vfine fine 0 0

.control
set num_threads=1

* Vectors made before the first analysis sit in the const plot, which every
* later plot sees, so the search keeps its state there.
let top = 0
let half = 0
let rail = 0
let out_zero = 0
let out_top = 0
let start = 0
let stop = 0
let base = 0
let span = 0
let step = 0
let stage = 0
let count = 0
let index = 0
let level = 0
let drop = 0
let first_low = 0
let restart = 0
let trip_a = 0
let trip_b = 0
let trip_ramp_a = 0
let trip_ramp_b = 0
let trip_level_a = 0
let trip_level_b = 0
let trip_sweeps = 0
let lift = 0
let shifted = 0
let high_level = 0

* ends of the search
op
let top = v(vdd)
let half = top / 2
let rail = 0.45 * top
alter vcoarse dc = 0
op
let out_zero = v($trip_output)
alter vcoarse dc = top
op
let out_top = v($trip_output)
if (out_zero - half) * (out_top - half) >= 0
  echo "error: $trip_output does not cross mid-rail for ramp from 0 to $&top V"
  quit 1
end

* From the end with the output high, where it forces the latch.
if out_zero > half
  let stop = top
else
  let start = top
end
let base = start
let span = stop - start

* dc sweeps of 1000 steps and then of 2000 steps, each from a fresh op at the
* last point of the sweep before that lies within 5 % of the supply from the
* high rail, to just past that sweep's first point below mid-rail, which the
* rounding of the printed span and step could otherwise miss. They stop once the
* output steps by at most 0.002 of the supply across the bracket, or after six
* sweeps. A fresh op near mid-rail can miss the latch's state and need the
* transient op, so every point near the trip is reached along one branch.
repeat 6
  let stage = stage + 1
  alter vcoarse dc = base
  let count = 2000
  if stage = 1
    let count = 1000
  end
  let step = span / count
  set span_text = "$&span"
  set step_text = "$&step"
  dc vfine 0 $span_text $step_text
  set trip_plot = "$curplot"
  let count = length(v(ramp))
  let index = 0
  let first_low = -1
  let restart = 0
  while index < count
    let level = v($trip_output)[index]
    if level < half
      let first_low = index
      break
    end
    if level - half >= rail
      let restart = index
    end
    let index = index + 1
  end
  if first_low = 0
    echo "error: sweep $&stage of $trip_output starts below mid-rail"
    quit 1
  end
  if first_low < 0
    echo "error: sweep $&stage of $trip_output has no point below mid-rail"
    quit 1
  end
  let trip_a = first_low - 1
  let trip_b = first_low
  let drop = v($trip_output)[trip_a] - v($trip_output)[trip_b]
  if stage > 1
    if drop <= 0.002 * top
      break
    end
  end
  let base = v(ramp)[restart]
  let span = 1.01 * (v(ramp)[first_low] - base)
end

* ends of the final bracket
let trip_ramp_a = v(ramp)[trip_a]
let trip_ramp_b = v(ramp)[trip_b]
let trip_level_a = v($trip_output)[trip_a] / top
let trip_level_b = v($trip_output)[trip_b] / top
let trip_sweeps = stage
print trip_ramp_a trip_level_a trip_ramp_b trip_level_b trip_sweeps

* output high: 20 mV past the trip point, on the side of the start
if $trip_drive = 1
  let lift = 0.02
  if start > stop
    let lift = -0.02
  end
  let shifted = trip_ramp_a - lift
  alter vcoarse dc = shifted
  op
  set high_plot = "$curplot"
  let high_level = v($trip_output) / top
  print high_level
end
.endc
