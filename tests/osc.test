# The osc bench run on stand-in oscillators whose period, duty, start and current are known.

proc osc_case {name} {
    run_bench osc [file join $::root tests cases $name.spice]
}

test osc-standin "frequency, duty, current and start-up of a known 0.8 MHz stand-in" -body {
    lassign [osc_case osc_standin] figures
    lmap name {freq_mhz duty_pct idd_ua startup_us} {format %.4f [dict get $figures $name]}
} -result {0.8000 40.0800 10.0000 1.4505}

test osc-two-cycles "two whole cycles after the third edge are enough" -body {
    lassign [osc_case osc_two_cycles] figures
    lmap name {freq_mhz duty_pct startup_us} {format %.4f [dict get $figures $name]}
} -result {0.8000 40.0800 6.0505}

test osc-one-cycle "one whole cycle after the third edge gives no figures and a non-zero exit" -body {
    lassign [osc_case osc_one_cycle] figures output status
    list [dict size $figures] $status [regexp -line {^error: only 1 whole cycles} $output]
} -result {0 1 1}

test osc-stuck "an output that never toggles gives no figures and a non-zero exit" -body {
    lassign [osc_case osc_stuck] figures output status
    list [dict size $figures] $status [regexp -line {^error: fewer than four rising edges} $output]
} -result {0 1 1}

test osc-aborted "a transient that stops early gives no figures and a non-zero exit" -body {
    lassign [osc_case osc_aborted] figures output status
    list [dict size $figures] $status [regexp -line {^error: the transient stopped} $output]
} -result {0 1 1}
