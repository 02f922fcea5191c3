# Sizing problem of rc_oscillator

netlist build/netlist/rc_oscillator.spice
limits  signoff/rc_oscillator.limits.toml
bench   trip blocks/rc_oscillator/benches/trip.sp
bench   osc  blocks/rc_oscillator/benches/osc.sp

# matched groups
match cmp_h_pair    {xcmp_h.xm1 xcmp_h.xm2}
match cmp_h_mirror  {xcmp_h.xm3 xcmp_h.xm4}
match cmp_l_pair    {xcmp_l.xm1 xcmp_l.xm2}
match cmp_l_mirror  {xcmp_l.xm3 xcmp_l.xm4}
match bias_mirror   {xbias.xm3 xbias.xm4}
match bias_resistor {xbias.xr1 xbias.xr2 xbias.xr3 xbias.xr4 xbias.xr5}
match latch_pull_up {xlogic.xm1 xlogic.xm3}
match latch_pull_down {xlogic.xm2 xlogic.xm4}
match latch_inputs  {xlogic.xm5 xlogic.xm6}
match ramp_resistor {
    xtiming.xr1 xtiming.xr2 xtiming.xr3 xtiming.xr4
    xtiming.xr5 xtiming.xr6 xtiming.xr7 xtiming.xr8
}
match ramp_rhigh    {xtiming.xr45 xtiming.xr46 xtiming.xr47 xtiming.xr48}
match divider {
    xtiming.xr9 xtiming.xr10 xtiming.xr11 xtiming.xr12 xtiming.xr13 xtiming.xr14
    xtiming.xr15 xtiming.xr16 xtiming.xr17 xtiming.xr18 xtiming.xr19 xtiming.xr20
    xtiming.xr21 xtiming.xr22 xtiming.xr23 xtiming.xr24 xtiming.xr25 xtiming.xr26
    xtiming.xr27 xtiming.xr28 xtiming.xr29 xtiming.xr30 xtiming.xr31 xtiming.xr32
    xtiming.xr33 xtiming.xr34 xtiming.xr35 xtiming.xr36 xtiming.xr37 xtiming.xr38
    xtiming.xr39 xtiming.xr40 xtiming.xr41 xtiming.xr42 xtiming.xr43 xtiming.xr44
}
match divider_caps  {xtiming.xc2 xtiming.xc3 xtiming.xc4}

# Input pairs, mirrors and tails are judged at their own comparator's trip
# point, and each second-stage source with that output high, where it carries
# the stage's current.
saturate cmp_h_input   -trip xcmp_h {xcmp_h.xm1 xcmp_h.xm2}
saturate cmp_h_sources -trip xcmp_h {xcmp_h.xm3 xcmp_h.xm4 xcmp_h.xm5}
saturate cmp_h_load    -trip xcmp_h -output high {xcmp_h.xm7}
saturate cmp_l_input   -trip xcmp_l {xcmp_l.xm1 xcmp_l.xm2}
saturate cmp_l_sources -trip xcmp_l {xcmp_l.xm3 xcmp_l.xm4 xcmp_l.xm5 xcmp_l.xm10 xcmp_l.xm11}
saturate cmp_l_load    -trip xcmp_l -output high {xcmp_l.xm7}

# The bias cell does not see the ramp, so any trip point serves.
saturate bias_sources  -trip xcmp_h {xbias.xm1 xbias.xm2 xbias.xm3 xbias.xm4}
