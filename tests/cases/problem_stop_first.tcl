# comparator_h's input pair on the block, with the stopping corner first in the plan
netlist build/netlist/rc_oscillator.spice
limits  tests/cases/limits_stop_first.toml
bench   trip blocks/rc_oscillator/benches/trip.sp

match    cmp_h_pair  {xcmp_h.xm1 xcmp_h.xm2}
saturate cmp_h_input -trip xcmp_h {xcmp_h.xm1 xcmp_h.xm2}
