# The period study run on a stand-in RC driven by a known square wave, with the loop delays
# and ramp extremes worked out from the exponential in closed form.

proc period_case {name} {
    run_bench period [file join $::root tests cases $name.spice] study
}

# within tolerance of the closed form; the driver's 1 ns edges shift the delays by about 0.1 ns
proc near {figures name expected tolerance} {
    set value [dict get $figures $name]
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$name $value against $expected"}
}

test period-standin "delays, extremes, time constant and duties of a known RC" -body {
    lassign [period_case period_standin] figures
    lmap {name expected tolerance} {
        period_ns 1000.0 0.01
        driver_duty_pct 49.0 0.01
        loop_h_ns 27.11 0.3
        comparator_h_ns 16.61 0.3
        loop_l_ns 63.45 0.3
        comparator_l_ns 42.95 0.3
        ramp_peak 2.2467 0.002
        ramp_floor 0.9939 0.002
        tau_rise_ns 625.30 1.0
        tau_fall_ns 625.30 1.0
        ramp_duty_pct 49.0 0.05
    } {near $figures $name $expected $tolerance}
} -result [lrepeat 11 ok]

test period-flat "a ramp that crosses neither threshold gives no delays and a non-zero exit" -body {
    lassign [period_case period_flat] figures output status
    list [dict exists $figures loop_h_ns] $status [regexp -line {^error: the ramp does not cross both thresholds} $output]
} -result {0 1 1}

test period-stuck "a driver that never switches gives no figures and a non-zero exit" -body {
    lassign [period_case period_stuck] figures output status
    list [dict size $figures] $status [regexp -line {^error: fewer than seven rising edges of the driver} $output]
} -result {0 1 1}
