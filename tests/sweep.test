# The supply and temperature benches run on stand-in oscillators whose frequency law is known.

proc sweep_case {bench name} {
    run_bench $bench [file join $::root tests cases $name.spice]
}

proc sweep_figures {bench name} {
    lassign [sweep_case $bench $name] figures
    set names [expr {$bench eq "supply"
        ? {freq_3v0_mhz freq_3v3_mhz freq_3v6_mhz freq_change_pct}
        : {freq_cold_mhz freq_room_mhz freq_hot_mhz drift_pct}}]
    lmap name $names {format %.4f [dict get $figures $name]}
}

# the greatest last, first and in the middle; the least first, last and in the middle
foreach bench {supply temperature} {
    test $bench-rising "$bench: frequency rising over the sweep" -body {
        sweep_figures $bench sweep_rising
    } -result [dict get {supply {0.9940 1.0000 1.0060 1.2000} temperature {0.9933 1.0000 1.0098 1.6500}} $bench]

    test $bench-falling "$bench: frequency falling over the sweep" -body {
        sweep_figures $bench sweep_falling
    } -result [dict get {supply {1.0060 1.0000 0.9940 1.2000} temperature {1.0067 1.0000 0.9902 1.6500}} $bench]

    test $bench-peak "$bench: fastest at the middle point" -body {
        sweep_figures $bench sweep_peak
    } -result [dict get {supply {0.9910 1.0000 0.9910 0.9000} temperature {0.9955 1.0000 0.9904 0.9604}} $bench]

    test $bench-dip "$bench: slowest at the middle point" -body {
        sweep_figures $bench sweep_dip
    } -result [dict get {supply {1.0090 1.0000 1.0090 0.9000} temperature {1.0045 1.0000 1.0096 0.9600}} $bench]

    test $bench-two-cycles "$bench: two whole cycles at the last point are enough" -body {
        sweep_figures $bench sweep_two_cycles_high
    } -result {0.8000 0.8000 0.8000 0.0000}
}

foreach {bench point} {supply "3.6 V" temperature "125 degC"} {
    test $bench-one-cycle "$bench: one whole cycle at $point gives no figures and a non-zero exit" -body {
        lassign [sweep_case $bench sweep_one_cycle_high] figures output status
        list [dict size $figures] $status [regexp -line "^error: only 1 whole cycles .* at $point\$" $output]
    } -result {0 1 1}

    test $bench-stuck "$bench: an output stuck at $point gives no figures and a non-zero exit" -body {
        lassign [sweep_case $bench sweep_stuck_high] figures output status
        list [dict size $figures] $status [regexp -line "^error: fewer than four rising edges .* at $point\$" $output]
    } -result {0 1 1}

    test $bench-aborted "$bench: a transient that stops early at $point gives no figures and a non-zero exit" -body {
        lassign [sweep_case $bench sweep_aborted_high] figures output status
        list [dict size $figures] $status [regexp -line "^error: the transient at $point stopped" $output]
    } -result {0 1 1}

    test $bench-no-cell "$bench: cells without rc_oscillator give no figures and a non-zero exit" -body {
        lassign [sweep_case $bench comparator_standin] figures output status
        list [dict size $figures] $status
    } -result {0 1}
}
