# The comparator bench run on stand-ins whose offset, delay and current are known.

test bench-standin "offset, edges and current of known stand-ins" -body {
    lassign [run_bench comparator [file join $::root tests cases comparator_standin.spice]] figures
    lmap name {offset_h_mv offset_l_mv rise_h_ns fall_h_ns rise_l_ns fall_l_ns idd_h_ua idd_l_ua} {
        format %.1f [dict get $figures $name]
    }
} -result {5.0 -5.0 23.3 16.7 23.3 16.7 3.3 6.6}

test bench-stuck "a comparator that never trips gives no offset or delay, and an error" -body {
    lassign [run_bench comparator [file join $::root tests cases comparator_stuck.spice]] figures output
    set timing [lmap name {offset_h_mv offset_l_mv rise_h_ns fall_h_ns rise_l_ns fall_l_ns} {
        expr {[dict exists $figures $name] ? $name : [continue]}
    }]
    list $timing [regexp -line {^Error: measure +trip_h} $output]
} -result {{} 1}
