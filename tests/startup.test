# The bias start-up study's reading and verdict on stand-in outputs of bias_ic and bias_ramp.

source [file join $::root blocks rc_oscillator study startup.tcl]

proc startup_case {args} {
    set folder [file join $::root tests cases startup]
    set paths {}
    foreach name {with_ic with_ramp without_ic without_ramp} {
        lappend paths [file join $folder $name.out]
    }
    # a variant replaces one line of one stand-in: name old new
    if {[llength $args]} {
        lassign $args name old new
        set channel [open [file join $folder $name.out]]
        set text [read $channel]
        close $channel
        if {[string first $old $text] < 0} {error "stand-in $name has no '$old'"}
        set path [file join [temporaryDirectory] $name.out]
        set channel [open $path w]
        puts -nonewline $channel [string map [list $old $new] $text]
        close $channel
        lset paths [lsearch {with_ic with_ramp without_ic without_ramp} $name] $path
    }
    return $paths
}

proc startup_verdict {args} {
    lassign [::startup::verdict [::startup::cases {tt slow_cold fast_hot} {*}[startup_case {*}$args]]] failed idle
    list [llength $failed] $idle
}

test startup-stand-in "every case starts with XM8, only the fast_hot ramps also start without it" -body {
    startup_verdict
} -result {0 {{ramp fast_hot 1.0} {ramp fast_hot 100.0}}}

test startup-rows "one row for each corner's .ic case and each ramp, with the ramp's supply at 90 %" -body {
    set rows [::startup::cases {tt slow_cold fast_hot} {*}[startup_case]]
    list [llength $rows] [lrange [lindex $rows 3] 0 1] [lindex $rows 3 end] [lindex $rows 0 end]
} -result {7 {ramp {slow_cold 1.0}} 2.5 -}

test startup-just-inside "a final VBN 0.99 % above the normal point has started" -body {
    startup_verdict with_ic "bias_ic tt: vbn_normal_v=0.8, idd_normal_ua=1.2, vbn_start_v=0, vbn_end_v=0.8," \
        "bias_ic tt: vbn_normal_v=0.8, idd_normal_ua=1.2, vbn_start_v=0, vbn_end_v=0.80792,"
} -result {0 {{ramp fast_hot 1.0} {ramp fast_hot 100.0}}}

# 0.83527 - 0.827 and 1 % of 0.827 come out as the same double
test startup-at-tolerance "a final VBN exactly 1 % above the normal point has started" -body {
    ::startup::started 0.83527 0.827
} -result 1

test startup-just-above "a final VBN 1.01 % above the normal point has not" -body {
    startup_verdict with_ic "bias_ic tt: vbn_normal_v=0.8, idd_normal_ua=1.2, vbn_start_v=0, vbn_end_v=0.8," \
        "bias_ic tt: vbn_normal_v=0.8, idd_normal_ua=1.2, vbn_start_v=0, vbn_end_v=0.80808,"
} -result {1 {{ramp fast_hot 1.0} {ramp fast_hot 100.0}}}

test startup-just-below "a final VBN 1.01 % below the normal point has not" -body {
    startup_verdict with_ramp "fast_hot ramp_us=100.0: startup_vdd_v=0.9, vbn_end_v=0.7," \
        "fast_hot ramp_us=100.0: startup_vdd_v=0.9, vbn_end_v=0.69293,"
} -result {1 {{ramp fast_hot 1.0} {ramp fast_hot 100.0}}}

test startup-ic-without "an .ic case that starts without XM8 fails the study" -body {
    startup_verdict without_ic "tt: vbn_normal_v=0.8, idd_normal_ua=1.2, vbn_start_v=0, vbn_end_v=1e-05" \
        "tt: vbn_normal_v=0.8, idd_normal_ua=1.2, vbn_start_v=0, vbn_end_v=0.8"
} -result {1 {{ramp fast_hot 1.0} {ramp fast_hot 100.0}}}

test startup-slow-ramp-without "a slow_cold ramp that starts without XM8 fails the study" -body {
    startup_verdict without_ramp "slow_cold ramp_us=100.0: startup_vdd_v=2.8, vbn_end_v=0.4" \
        "slow_cold ramp_us=100.0: startup_vdd_v=2.8, vbn_end_v=0.9"
} -result {1 {{ramp fast_hot 1.0} {ramp fast_hot 100.0}}}

test startup-fast-ramp-stuck-without "a fast_hot ramp that fails without XM8 is no longer listed as showing nothing" -body {
    startup_verdict without_ramp "fast_hot ramp_us=1.0: startup_vdd_v=3.6, vbn_end_v=0.7" \
        "fast_hot ramp_us=1.0: startup_vdd_v=3.6, vbn_end_v=0.1"
} -result {0 {{ramp fast_hot 100.0}}}

test startup-missing-corner "a corner with no run is an error" -body {
    ::startup::cases {tt slow_cold fast_hot ss} {*}[startup_case]
} -returnCodes error -match glob -result {*has no run for ss}

test startup-ngspice-error "a run that printed an ngspice error is an error" -body {
    ::startup::cases {tt slow_cold fast_hot} {*}[startup_case without_ic \
        "bias_ic tt: vbn_normal_v=0.8, idd_normal_ua=1.2, vbn_start_v=0, vbn_end_v=1e-05, idd_end_ua=4e-07" \
        "bias_ic tt: ngspice: doAnalyses: TRAN:  Timestep too small; time = 5e-06, timestep = 6e-22"]
} -returnCodes error -match glob -result {*bias_ic tt did not run*}

test startup-garbled "a figure that is not a number is an error" -body {
    ::startup::cases {tt slow_cold fast_hot} {*}[startup_case with_ramp "startup_vdd_v=1.1," "startup_vdd_v=1.1V,"]
} -returnCodes error -match glob -result {*startup_vdd_v=1.1V, which is not a number}

test startup-missing-figure "a ramp run without its start-up supply is an error" -body {
    ::startup::cases {tt slow_cold fast_hot} {*}[startup_case with_ramp "startup_vdd_v=1.1, " ""]
} -returnCodes error -match glob -result {*prints no startup_vdd_v}

test startup-twice "a case printed twice is an error" -body {
    ::startup::cases {tt slow_cold fast_hot} {*}[startup_case with_ic "Not a sign-off." \
        "bias_ic tt: vbn_normal_v=0.8, vbn_end_v=0.8"]
} -returnCodes error -match glob -result {*bias_ic tt is printed twice}

test startup-note-first "a line that is not a run ahead of the runs is passed over and every run is read" -body {
    set runs [::startup::read_runs [file join $::root tests cases startup note_first.out] bias_ramp]
    list [dict keys $runs] [lmap case [dict keys $runs] {dict get $runs $case startup_vdd_v}]
} -result {{{slow_cold 1.0} {slow_cold 100.0} {fast_hot 1.0} {fast_hot 100.0}} {2.5 1.1 3.6 0.9}}

test startup-missing-file "a missing output file is an error" -body {
    ::startup::cases {tt} [file join [temporaryDirectory] none.out] {*}[lrange [startup_case] 1 end]
} -returnCodes error -match glob -result {*none.out cannot be read}

test startup-no-normal "a normal VBN at zero is no operating point" -body {
    ::startup::started 0.0 0.0
} -returnCodes error -result {a normal VBN of 0.0 V is no operating point}

test startup-main-exit "the command exits 1 when a case breaks a requirement and 0 when none does" -body {
    set script [file join $::root blocks rc_oscillator study startup.tcl]
    set good [catch {exec tclsh $script tt,slow_cold,fast_hot {*}[startup_case]}]
    set bad [catch {exec tclsh $script tt,slow_cold,fast_hot {*}[startup_case without_ic \
        "tt: vbn_normal_v=0.8, idd_normal_ua=1.2, vbn_start_v=0, vbn_end_v=1e-05" \
        "tt: vbn_normal_v=0.8, idd_normal_ua=1.2, vbn_start_v=0, vbn_end_v=0.8"]}]
    list $good $bad
} -result {0 1}

foreach name {with_ic with_ramp without_ic without_ramp} {
    file delete [file join [temporaryDirectory] $name.out]
}

# The two decks on stand-in cells
test bias-ic-standin "the .ic deck's normal point, its start from VBN at VSS and its averaged current" -body {
    lassign [run_bench bias_ic [file join $::root tests cases bias_standin.spice] study] figures output status
    list [lmap name {vbn_normal_v idd_normal_ua vbn_start_v vbn_end_v idd_end_ua} {
        format %.4f [dict get $figures $name]
    }] $status
} -result {{0.8250 2.4750 0.0000 0.8250 2.4750} 0}

# VBN lags the 1 us ramp by its 0.75 us time constant: 0.369 V when the ramp ends, then
# 0.7425 V (90 %) after 0.75 us ln(0.4556/0.0825) = 1.282 us more, with the supply at 3.3 V.
test bias-ramp-standin "the time and supply at which VBN passes 90 % on a 1 us ramp" -body {
    lassign [run_bench bias_ramp [file join $::root tests cases bias_standin.spice] study] figures output status
    list [lmap name {vbn_end_v idd_end_ua startup_us startup_vdd_v} {
        format %.3f [dict get $figures $name]
    }] $status
} -result {{0.825 2.475 2.282 3.300} 0}

test bias-ramp-divider "a VBN that follows the ramp passes 90 % at 0.9 us, with the supply at 2.97 V" -body {
    lassign [run_bench bias_ramp [file join $::root tests cases bias_divider.spice] study] figures output status
    list [lmap name {startup_us startup_vdd_v} {format %.3f [dict get $figures $name]}] $status
} -result {{0.900 2.970} 0}

test bias-ramp-stuck "a VBN that never rises prints its final value and no start-up" -body {
    lassign [run_bench bias_ramp [file join $::root tests cases bias_stuck.spice] study] figures output status
    list [format %.3f [dict get $figures vbn_end_v]] [dict exists $figures startup_vdd_v] [dict exists $figures startup_us]
} -result {0.000 0 0}
