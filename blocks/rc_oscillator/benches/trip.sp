* trip-point bench: the loop is broken at ramp, which is swept until one comparator's output crosses mid-rail
* The caller places the block's cells at the top level, sets trip_output (the
* net of the judged comparator's OUT) and trip_drive (0 at the trip point, 1
* with the output driven high), and saves every node and the device figures it
* reads, before this control block runs. It may set trip_extra, the part of a
* bracket that the next sweep runs past it (0.01 when unset), the caps
* trip_sweep_cap (10) and trip_back_cap (3), and trip_floor (2e-12), the least
* span of a sweep as a fraction of the supply.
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
let extra = 0.01
let sweep_cap = 10
let back_cap = 3
let floor = 2e-12
let reach = 0
let low_base = 0
let low_span = 0
let backs = 0
let crossed = 0
let trip_misses = 0
let trip_backs = 0
if $?trip_extra
  let extra = $trip_extra
end
if $?trip_sweep_cap
  let sweep_cap = $trip_sweep_cap
end
if $?trip_back_cap
  let back_cap = $trip_back_cap
end
if $?trip_floor
  let floor = $trip_floor
end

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

* dc sweeps of 1000 steps over the whole range and then of 2000 steps. Each
* later sweep starts from a fresh op at the last point of the sweep before that
* lies within 5 % of the supply from the high rail, and runs a little past that
* sweep's first point below mid-rail. A sweep follows one branch from its start,
* so no point near the trip is solved afresh, where a fresh op near mid-rail can
* miss the latch's state and need the transient op.
* The fresh op at a sweep's start can land within tolerance of the sweep before
* yet on a curve that crosses elsewhere, and a path of fine steps can cross later
* than a coarse one. A sweep that then finds no point below mid-rail is run again
* from its start with twice its span, but never past the far end of the last
* sweep that crossed. A sweep that starts below mid-rail is run again from 1, 10
* and then 100 of its spans further back.
* The search stops once the output steps by at most 0.002 of the supply across
* a bracket after the first sweep, after ten sweeps of any kind, or where a sweep
* would span less than 2e-12 of the supply. A double holds the ramp to about
* 2e-16 of itself, so 2000 steps of a narrower sweep fall between representable
* voltages, and one such sweep had not ended after 28 minutes.
* Positions are taken from v(fine), because on a nine-inverter chain v(ramp)
* strayed from base plus v(fine) by about 1e-12 V, more than a late sweep's span.
let reach = stop
while stage < sweep_cap
  if abs(span) < floor * top
    echo "the next sweep of $trip_output would be narrower than the ramp's resolution"
    break
  end
  let stage = stage + 1
  echo "sweep $&stage of $trip_output from $&base V over $&span V"
  alter vcoarse dc = base
  let count = 2000
  if crossed = 0
    let count = 1000
  end
  let step = span / count
  set span_text = "$&span"
  set step_text = "$&step"
  dc vfine 0 $span_text $step_text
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

  * low start: step back
  if first_low = 0
    echo "sweep $&stage of $trip_output starts below mid-rail"
    if backs = 0
      let low_base = base
      let low_span = span
    end
    let backs = backs + 1
    let trip_backs = trip_backs + 1
    if backs > back_cap
      break
    end
    let base = low_base - low_span * 10 ^ (backs - 1)
    let span = reach - base
    continue
  end

  * miss: twice the span, up to the far end of the last sweep that crossed
  if first_low < 0
    echo "sweep $&stage of $trip_output has no point below mid-rail"
    let trip_misses = trip_misses + 1
    if abs(base + span - reach) <= 1e-3 * abs(span)
      let reach = stop
    end
    let span = 2 * span
    if abs(span) > abs(reach - base)
      let span = reach - base
    end
    continue
  end

  let crossed = crossed + 1
  let backs = 0
  set trip_plot = "$curplot"
  let trip_a = first_low - 1
  let trip_b = first_low
  let trip_ramp_a = base + v(fine)[trip_a]
  let trip_ramp_b = base + v(fine)[trip_b]
  let trip_level_a = v($trip_output)[trip_a] / top
  let trip_level_b = v($trip_output)[trip_b] / top
  let drop = v($trip_output)[trip_a] - v($trip_output)[trip_b]
  let reach = base + span
  if crossed > 1
    if drop <= 0.002 * top
      break
    end
  end
  let span = (1 + extra) * (v(fine)[first_low] - v(fine)[restart])
  let base = base + v(fine)[restart]
end

* last bracket
let trip_sweeps = stage
print trip_ramp_a trip_level_a trip_ramp_b trip_level_b trip_sweeps trip_misses trip_backs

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
