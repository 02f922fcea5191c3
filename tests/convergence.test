# The convergence study's reading and verdict on stand-in outputs of nersize check and signoff sim.

source [file join $::root blocks rc_oscillator study convergence.tcl]

proc convergence_case {name} {
    file join $::root tests cases convergence $name
}

proc check_case {name} {
    ::convergence::check_stops [::convergence::read_file [convergence_case $name]]
}

proc sim_case {name bench corner figure} {
    ::convergence::sim_run [::convergence::read_file [convergence_case $name]] $bench $corner $figure
}

# nersize check

test convergence-check-stopped "a check with two stopped runs has two undecided runs and the margins it printed" -body {
    set reading [check_case check_stopped.out]
    list [dict get $reading stops] [dict get $reading least] [dict get $reading failed] [llength [dict get $reading undecided]]
} -result {2 {429 xcmp_h.xm4 fast_hot} 0 2}

test convergence-check-unconverged "a check with two unresolved trips and a low output-high run has three undecided runs" -body {
    dict get [check_case check_unconverged.out] stops
} -result 3

test convergence-check-margins "a check with its margin table and broken rules has no undecided run" -body {
    set reading [check_case check_margins.out]
    list [dict get $reading stops] [dict get $reading least] [dict get $reading failed]
} -result {0 {87 xcmp_l.xm3 fast_hot} 2}

test convergence-check-margins-reversed "the least margin is found with the table in the other order" -body {
    dict get [check_case check_margins_reversed.out] least
} -result {87 xcmp_l.xm3 fast_hot}

test convergence-check-garbled "a count of undecided runs that is not a number fails" -body {
    check_case check_garbled.out
} -returnCodes error -result {unread closing line: 'check: 0 rules failed, two runs undecided of 28'}

test convergence-check-short "a count of undecided runs that differs from the runs named fails" -body {
    check_case check_short.out
} -returnCodes error -result {2 runs undecided, with 1 undecided runs named}

test convergence-check-empty "an empty output fails" -body {
    check_case check_empty.out
} -returnCodes error -result {no single line with the number of planned runs}

test convergence-check-missing "a missing output fails" -body {
    check_case no_such.out
} -returnCodes error -match glob -result {*no_such.out cannot be read}

test convergence-check-unfinished "margins printed before every run is done fail" -body {
    check_case check_unfinished.out
} -returnCodes error -result {the margin table came before all 28 runs were done}

test convergence-check-planned "a count of undecided runs out of another number of runs fails" -body {
    ::convergence::check_stops "check: 28 runs planned\ncheck: 0 rules failed, 2 runs undecided of 14"
} -returnCodes error -result {2 of 14 runs undecided, but 28 were planned}

test convergence-check-no-closing "an output without its closing line fails" -body {
    ::convergence::check_stops "check: 28 runs planned\ncheck: 28 of 28 runs done"
} -returnCodes error -result {0 closing lines, not one}

test convergence-check-error "a check that could not run fails with its message" -body {
    ::convergence::check_stops "nersize: error: no trip bench"
} -returnCodes error -result {nersize check did not run: no trip bench}

# harsh trees

proc harsh_case {name} {
    ::convergence::harsh_reading [::convergence::read_file [convergence_case $name]] xcmp_h.xm4
}

test convergence-harsh-fails "a pushed device at 99 mV at tt with no undecided run passes the harsh tree" -body {
    set reading [harsh_case harsh_fails.csv]
    list $reading [::convergence::harsh_verdict [dict create cmp_h_mirror $reading]]
} -result {{margin 0.0990 undecided {}} {}}

test convergence-harsh-passes "a pushed device at 101 mV at tt is a miss" -body {
    ::convergence::harsh_verdict [dict create cmp_h_mirror [harsh_case harsh_passes.csv]]
} -result {{harsh cmp_h_mirror: the pushed device passes at tt with 101 mV}}

test convergence-harsh-undecided "an undecided run is a miss that names the run, even where the device fails at tt" -body {
    ::convergence::harsh_verdict [dict create cmp_h_mirror [harsh_case harsh_undecided.csv]]
} -result {{harsh cmp_h_mirror: run xcmp_h trip at ff: xcmp_h, output trip, at ff: unresolved trip, the search ends between 1.942829 V (0.544) and 1.942828 V (0.485) after 10 sweeps, a step of 0.059 over 0.02}}

test convergence-harsh-tt-open "a pushed device undecided at tt is a miss" -body {
    ::convergence::harsh_verdict [dict create cmp_h_mirror [harsh_case harsh_tt_open.csv]]
} -result {{harsh cmp_h_mirror: run xcmp_h trip at tt: stopped: w1/xcmp_h-trip-tt.sp: ngspice exited with status 1} {harsh cmp_h_mirror: the pushed device is undecided at tt}}

test convergence-harsh-tree-undecided "a harsh tree that could not be read is a miss" -body {
    ::convergence::harsh_verdict [dict create cmp_l_mirror undecided cmp_h_mirror [harsh_case harsh_fails.csv]]
} -result {{harsh cmp_l_mirror is undecided}}

test convergence-harsh-garbled "a garbled margin fails" -body {
    harsh_case harsh_garbled.csv
} -returnCodes error -result {margin of xcmp_h.xm4 at tt reads '0.09x9'}

test convergence-harsh-no-header "a report.csv without its header fails" -body {
    harsh_case harsh_no_header.csv
} -returnCodes error -result {report.csv does not start with its header}

test convergence-harsh-absent "a device the report does not hold fails" -body {
    ::convergence::harsh_reading [::convergence::read_file [convergence_case harsh_fails.csv]] xcmp_l.xm4
} -returnCodes error -result {report.csv has 0 rows of xcmp_l.xm4 at tt, not one}

test convergence-size "both devices get the new width and length, and nothing else changes" -setup {
    set sheet [file join [temporaryDirectory] pair.sch]
    file copy -force [convergence_case pair.sch] $sheet
} -body {
    ::convergence::size $sheet {M1 M2} 0.8u 20u
    set before [split [::convergence::read_file [convergence_case pair.sch]] \n]
    set after [split [::convergence::read_file $sheet] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {lappend changed {*}[regexp -inline {name=\S+ l=\S+ w=\S+} $new]}
    }
    set changed
} -cleanup {
    file delete $sheet
} -result {{name=M1 l=20u w=0.8u} {name=M2 l=20u w=0.8u}}

# signoff sim

test convergence-sim-stopped "a run line with an ngspice error is a stop" -body {
    sim_case crossing_stopped.out osc ff_bcs_cold_3v0 freq_mhz
} -result {1 {Timestep too small at 5.612 us on xdut.xbias.s}}

test convergence-sim-runs "a run line with its figure is no stop" -body {
    sim_case crossing_runs.out osc ff_bcs_cold_3v0 freq_mhz
} -result {0 1.2343}

test convergence-sim-other-corner "a run line of another corner is not read" -body {
    sim_case crossing_runs.out osc tt freq_mhz
} -returnCodes error -result {0 run lines of osc at tt, not one}

test convergence-sim-garbled "a figure that is no number fails" -body {
    sim_case temperature_garbled.out temperature ff drift_pct
} -returnCodes error -match glob -result {the run of temperature at ff shows neither drift_pct nor an ngspice error: *}

# the pool's error

test convergence-pool-failures "the pool's count of failed decks is read" -body {
    ::convergence::pool_failures nudge-baseline-tt-default 100 \
        "nudge-baseline-tt-default: 2 of 100 runs failed\nw1/k003.sp: ngspice reports 'Error: ...'\nw2/k071.sp: ngspice exited with status 1"
} -result 2

test convergence-pool-other "another error of the pool fails" -body {
    ::convergence::pool_failures nudge-baseline-tt-default 100 "run k001 is planned twice"
} -returnCodes error -result {nudge-baseline-tt-default: unread pool error: 'run k001 is planned twice'}

test convergence-pool-short "a count that differs from the decks named fails" -body {
    ::convergence::pool_failures nudge-baseline-tt-default 100 \
        "nudge-baseline-tt-default: 2 of 100 runs failed\nw1/k003.sp: ngspice reports 'Error: ...'"
} -returnCodes error -result {nudge-baseline-tt-default: 2 of 100 runs failed, with 1 failed decks named}

# the sheet edit

test convergence-resize "exactly the two named instances get the scaled width" -setup {
    set sheet [file join [temporaryDirectory] pair.sch]
    file copy -force [convergence_case pair.sch] $sheet
} -body {
    set widths [::convergence::resize $sheet {M1 M2} 0.7]
    set before [split [::convergence::read_file [convergence_case pair.sch]] \n]
    set after [split [::convergence::read_file $sheet] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {lappend changed {*}[regexp -inline {name=\S+ l=\S+ w=\S+} $new]}
    }
    list $widths $changed
} -cleanup {
    file delete $sheet
} -result {{M1 7u M2 7u} {{name=M1 l=2u w=7u} {name=M2 l=2u w=7u}}}

test convergence-resize-missing "an instance that the sheet does not hold fails" -setup {
    set sheet [file join [temporaryDirectory] pair.sch]
    file copy -force [convergence_case pair.sch] $sheet
} -body {
    ::convergence::resize $sheet {M3 M4} 1.3
} -cleanup {
    file delete $sheet
} -returnCodes error -match glob -result {*pair.sch holds 0 instances M4, not one}

# verdict

proc resized_case {args} {
    set resized {}
    foreach group {cmp_h_pair cmp_h_mirror cmp_l_pair cmp_l_mirror} {
        foreach scale {0.7 1.3} {
            dict set resized "$group x$scale" [dict create mended 0 baseline 0]
        }
    }
    dict set resized {cmp_h_pair x0.7} baseline 4
    foreach {tree side stops} $args {dict set resized $tree $side $stops}
    return $resized
}

proc recorded_case {args} {
    set recorded [dict create crossing {mended 0 baseline 1} temperature {mended 0 baseline 1}]
    foreach {stop side stopped} $args {dict set recorded $stop $side $stopped}
    return $recorded
}

test convergence-verdict-pass "the mended tree without a stop and the baseline stopping pass" -body {
    ::convergence::verdict [resized_case] [recorded_case]
} -result {}

test convergence-verdict-mended-resized "one stop of the mended tree on a resized tree fails" -body {
    ::convergence::verdict [resized_case {cmp_l_mirror x1.3} mended 1] [recorded_case]
} -result {{resized cmp_l_mirror x1.3: the mended tree has 1 stopped runs}}

test convergence-verdict-mended-recorded "the mended tree stopping on a recorded stop fails" -body {
    ::convergence::verdict [resized_case] [recorded_case temperature mended 1]
} -result {{recorded stop temperature: the mended tree still stops}}

test convergence-verdict-baseline-recorded "a baseline that stops on neither recorded stop fails" -body {
    ::convergence::verdict [resized_case] [recorded_case crossing baseline 0 temperature baseline 0]
} -result {{recorded stop crossing: the baseline runs, so the stop is not reproduced} {recorded stop temperature: the baseline runs, so the stop is not reproduced}}

test convergence-verdict-baseline-one "a baseline that stops on one recorded stop only fails" -body {
    llength [::convergence::verdict [resized_case] [recorded_case crossing baseline 0]]
} -result 1

test convergence-verdict-baseline-resized "a baseline that stops on no resized tree fails" -body {
    ::convergence::verdict [resized_case {cmp_h_pair x0.7} baseline 0] [recorded_case]
} -result {{the baseline stops on no resized tree, so the resized trees show nothing}}

test convergence-verdict-undecided "an undecided run fails, and is no zero" -body {
    ::convergence::verdict [resized_case {cmp_h_mirror x0.7} mended undecided] \
        [recorded_case crossing baseline undecided]
} -result {{resized cmp_h_mirror x0.7 on the mended tree is undecided} {recorded stop crossing on the baseline tree is undecided}}
