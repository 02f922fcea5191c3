# R_T by hand (blocks/rc_oscillator/study/rt_hand.tcl) on stand-in timing cells whose sums are
# worked out in the cases' comments: rppd rises with temperature and rhigh falls, so the
# drift's largest and smallest R_T are picked at both ends in both orders.

proc rt_hand {name} {
    set script [file join $::root blocks rc_oscillator study rt_hand.tcl]
    set status [catch {exec [info nameofexecutable] $script [file join $::root tests cases $name] 2>@1} output]
    list $status [string trim [regsub {\nchild process exited abnormally$} $output {}]]
}

# 260 Ohm/sq x 51.2/0.512 + 2 x 70 Ohm = 26.140 kOhm at 27 degC
test rt-hand-rppd "one rppd unit, rising with temperature" -body {
    rt_hand rt_hand_rppd.spice
} -result {0 {units = 1
r_t_hand_kohm_m40 = 25.899
r_t_hand_kohm = 26.140
r_t_hand_kohm_125 = 26.660
rhigh_share_pct = 0.00
r_t_drift_pct = 2.910
f_drift_hand_pct = 2.879}}

# 1360 Ohm/sq x 4.2/0.42 + 2 x 160 Ohm = 13.920 kOhm, 1.16353 of it at -40 degC and 0.79477 at 125
test rt-hand-rhigh "one rhigh unit written backwards, falling with temperature" -body {
    rt_hand rt_hand_rhigh.spice
} -result {0 {units = 1
r_t_hand_kohm_m40 = 16.196
r_t_hand_kohm = 13.920
r_t_hand_kohm_125 = 11.063
rhigh_share_pct = 100.00
r_t_drift_pct = 36.876
f_drift_hand_pct = 39.877}}

test rt-hand-mixed "the two units in series, 13.920 of 40.060 kOhm in rhigh" -body {
    rt_hand rt_hand_mixed.spice
} -result {0 {units = 2
r_t_hand_kohm_m40 = 42.096
r_t_hand_kohm = 40.060
r_t_hand_kohm_125 = 37.723
rhigh_share_pct = 34.75
r_t_drift_pct = 10.915
f_drift_hand_pct = 11.031}}

test rt-hand-kind "a resistor kind without kit figures here fails" -body {
    rt_hand rt_hand_kind.spice
} -result {1 {error: XR2 on R_T is a rsil, not rppd or rhigh}}

test rt-hand-tap "a device hanging on R_T's middle fails" -body {
    rt_hand rt_hand_tap.spice
} -result {1 {error: R_T leaves net t1 by 2 devices, not one}}

test rt-hand-open "a chain that never reaches RAMP fails" -body {
    rt_hand rt_hand_open.spice
} -result {1 {error: R_T leaves net t1 by 0 devices, not one}}

test rt-hand-garbled "a length that is no number fails" -body {
    rt_hand rt_hand_garbled.spice
} -result {1 {error: XR1: '51.2q' is not a number}}

test rt-hand-multiplier "m=2 fails" -body {
    rt_hand rt_hand_multiplier.spice
} -result {1 {error: XR1 has m=2, which this sum does not take}}

test rt-hand-bent "a bent unit fails" -body {
    rt_hand rt_hand_bent.spice
} -result {1 {error: XR1 has b=1, which this sum does not take}}

test rt-hand-no-cell "a netlist without a timing cell fails" -body {
    rt_hand osc_standin.spice
} -match glob -result {1 {error: *osc_standin.spice has no timing cell}}

test rt-hand-missing "a missing netlist fails" -body {
    rt_hand no_such.spice
} -match glob -result {1 {error: netlist *no_such.spice cannot be read}}

test rt-hand-block "the block's own R_T: eight rppd units and four rhigh units" -body {
    lindex [rt_hand ../../build/netlist/timing.spice] 1
} -match glob -result {units = 12
*
rhigh_share_pct = 8.66
*}

test rt-hand-shorted "a unit with both ends on one net fails" -body {
    rt_hand rt_hand_shorted.spice
} -result {1 {error: XR2 has both ends on one net}}

test rt-hand-no-length "a unit without its length fails" -body {
    rt_hand rt_hand_no_length.spice
} -result {1 {error: XR1 has no l}}
