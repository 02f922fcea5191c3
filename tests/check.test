package require nersize

set check_problem [::nersize::problem::read [file join $::root blocks rc_oscillator problem.tcl]]

proc margins_of {result} {
    set margins {}
    foreach entry [dict get $result electrical] {
        dict set margins [dict get $entry device] [dict get $entry least]
    }
    return $margins
}

# The servo follows an offset, so the margins move by a few millivolts where a
# fixed ramp would rail the first stage.
test check-offset-steps "margins of comparator_h move smoothly for delvto of -5, 0 and +5 mV on one input device" -body {
    set steps {}
    foreach shift {-0.005 0 0.005} {
        set result [::nersize::check::run $check_problem -corners tt -groups {cmp_h_input cmp_h_sources} \
            -shifts [list xcmp_h.xm1 $shift] -job test-offset]
        lappend steps [margins_of $result] [dict get $result trips {xcmp_h trip} tt trip_ramp_a]
    }
    lassign $steps low low_trip middle middle_trip high high_trip
    set faults {}
    # the trip point moves by the offset, against its sign
    foreach {from to} [list $low_trip $middle_trip $middle_trip $high_trip] {
        if {abs(($from - $to) - 0.005) > 0.0005} {lappend faults "trip moved by [expr {$from - $to}] V"}
    }
    dict for {device margin} $middle {
        set before [dict get $low $device]
        set after [dict get $high $device]
        if {min($before, $margin, $after) < 0.1} {lappend faults "$device below 100 mV"}
        if {abs($margin - $before) > 0.02 || abs($after - $margin) > 0.02} {lappend faults "$device jumps"}
        if {abs($after - 2 * $margin + $before) > 0.002} {lappend faults "$device bends"}
    }
    list [dict size $middle] $faults
} -result {5 {}}

# One margin against a lone device at the same terminal voltages
set lone_result [::nersize::check::run $check_problem -corners tt -groups {cmp_h_input cmp_l_input cmp_h_sources} -job test-lone]
dict set lone_result geometric [::nersize::check::geometric $check_problem]

proc lone_compare {device} {
    foreach entry [dict get $::lone_result electrical] {
        if {[dict get $entry device] eq $device} {set point [dict get $entry points tt]}
    }
    set instance [::nersize::problem::device $::check_problem $device]
    set params [dict get $instance params]
    lassign [dict get $point terminals] drain gate source bulk
    set lone [lone_device [string map {. _} $device] [dict get $instance model] \
        [dict get $params w] [dict get $params l] [dict get $params ng] $drain $gate $source $bulk]
    set margin_error [expr {abs([dict get $lone margin] - [dict get $point margin])}]
    set knee_ratio [expr {[dict get $lone knee] / abs([dict get $point vdss])}]
    list [expr {$margin_error < 0.005}] [expr {abs($knee_ratio - 1) < 0.25}]
}

test check-lone-nmos "an NMOS input margin agrees with a lone device within 5 mV, and its knee lies within 25 % of vdss" -body {
    lone_compare xcmp_h.xm2
} -result {1 1}

test check-lone-pmos "a PMOS input margin agrees with a lone device within 5 mV, and its knee lies within 25 % of vdss" -body {
    lone_compare xcmp_l.xm1
} -result {1 1}

test check-lone-mirror "a PMOS mirror margin agrees with a lone device within 5 mV, and its knee lies within 25 % of vdss" -body {
    lone_compare xcmp_h.xm4
} -result {1 1}

test check-option "an unknown option of the check is an error" -body {
    ::nersize::check::run $check_problem -corner tt
} -returnCodes error -result {unknown option -corner}

test check-netlist-text "the netlist text holds the element lines without the comment, the blank line and .end" -body {
    ::nersize::check::netlist_text [dict create netlist [file join $::root tests cases netlist_text_comment.spice]]
} -result "R1 in mid 10k\nR2 mid 0 10k"

# command line

proc nersize_cli {args} {
    set status [catch {exec tclsh [file join $::root nersize nersize] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [lindex [split $output \n] 0]
}

test check-cli-usage "a wrong call prints the usage line and exits non-zero" -body {
    list [nersize_cli] [nersize_cli size] [nersize_cli check a b]
} -result [lrepeat 3 {2 {usage: nersize check PROBLEM [-pending FILE] [-report FOLDER]}}]

test check-cli-missing "a missing problem file exits non-zero and names it" -body {
    nersize_cli check [file join $::root tests cases no_such_problem.tcl]
} -match glob -result {1 {nersize: error: problem file *no_such_problem.tcl cannot be read}}

test check-cli-pending "a missing pending list named on the command line is an error" -body {
    nersize_cli check [file join $::root blocks rc_oscillator problem.tcl] -pending [file join $::root tests cases no_such_pending]
} -match glob -result {1 {nersize: error: pending list *no_such_pending cannot be read}}

# report

test check-report "the report holds the inputs, the margins, the trip points and the matched groups" -body {
    set folder [file join $::root build tests report]
    file delete -force $folder
    set verdict [::nersize::check::verdict $lone_result {}]
    ::nersize::report::check $folder $check_problem $lone_result $verdict
    set channel [open [file join $folder report.md]]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder report.csv]]
    set rows [llength [split [string trim [read $channel]] \n]]
    close $channel
    list [regexp -all -line {^## (Saturation margin|Trip points|Matched groups|Verdict)$} $text] \
        [regexp -line {^\| Kit \| ihp-sg13g2 \|$} $text] \
        [regexp -line {^\| xcmp_l.xm1 \| cmp_l_input \| xcmp_l trip \| -?[0-9]+ \| tt \| -?[0-9]+ \| pass \|$} $text] \
        [expr {$rows == 1 + [llength [dict get $lone_result electrical]] + [llength [dict get $lone_result geometric]]}]
} -result {4 1 1 1}

test check-halved "a halved input device fails the matched-pair rule with the sizes" -body {
    set problem $check_problem
    set circuits [dict get $problem circuits]
    set instances [dict get $circuits comparator_h instances]
    set halved [lindex $instances 1]
    dict set halved params w 5u
    lset instances 1 $halved
    dict set circuits comparator_h instances $instances
    dict set problem circuits $circuits
    set messages {}
    foreach entry [::nersize::check::geometric $problem] {
        lappend messages {*}[dict get $entry messages]
    }
    set messages
} -result {{match cmp_h_pair: w differs (xcmp_h.xm1 10u, xcmp_h.xm2 5u)}}

# undecided runs

test check-state "a device fails on a decided corner whatever is open, and is undecided where nothing fails" -body {
    list [lindex [::nersize::check::device_state {{tt 0.05} {ss 0.3}} {ff}] 0] \
        [lindex [::nersize::check::device_state {{tt 0.3} {ss 0.05}} {ff}] 0] \
        [::nersize::check::device_state {{tt 0.3} {ss 0.2}} {ff}] \
        [::nersize::check::device_state {{tt 0.2} {ss 0.3}} {}] \
        [::nersize::check::device_state {} {tt ff}]
} -result {fail fail {undecided {ss 0.2}} {pass {tt 0.2}} {undecided {{} {}}}}

test check-state-empty "a device with no corner decided or open is an error" -body {
    ::nersize::check::device_state {} {}
} -returnCodes error -result {no corner decided or open}

proc summary_case {undecided failed} {
    set electrical {}
    foreach item $failed {
        lappend electrical [dict create device $item state fail least 0.05 worst_corner tt pass 0]
    }
    set result [dict create runs 4 electrical $electrical geometric {} \
        undecided [lmap reason $undecided {dict create trip xcmp_h output trip corner ff reason $reason}]]
    ::nersize::check::summary $result [::nersize::check::verdict $result {}]
}

test check-summary "the closing line counts failed rules and undecided runs" -body {
    list [summary_case {} {}] [summary_case {stopped} {}] [summary_case {one two} {xa.xm1}]
} -result {{check: 0 rules failed, 0 runs undecided of 4} {check: 0 rules failed, 1 runs undecided of 4} {check: 1 rules failed, 2 runs undecided of 4}}

# The runs at the corner the kit lacks stop in ngspice.
proc stop_check {order} {
    set folder [file join $::root build tests check stop_$order]
    file delete -force $folder
    set here [pwd]
    cd $::root
    try {
        set status [catch {exec tclsh [file join $::root nersize nersize] check tests/cases/problem_stop_$order.tcl \
            -pending tests/cases/pending_no_rules -report $folder 2>@1} output options]
    } finally {
        cd $here
    }
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    set report ""
    set rows {}
    if {[file exists [file join $folder report.md]]} {
        set channel [open [file join $folder report.md]]
        set report [read $channel]
        close $channel
        set channel [open [file join $folder report.csv]]
        set rows [split [string trim [read $channel]] \n]
        close $channel
    }
    # exec adds its own line after the output when the exit status is not 0
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    list $code [lindex $lines end] \
        [regexp -line {^\| xcmp_h \| trip \| missing \| xcmp_h, output trip, at missing: stopped: .*section definition mos_missing not found.* \|$} $report] \
        [regexp -all -line {^\| xcmp_h.xm[12] \| cmp_h_input \| xcmp_h trip \| (undecided \| -?[0-9]+|-?[0-9]+ \| undecided) \| tt \| -?[0-9]+ \| undecided \|$} $report] \
        [llength [lsearch -all -regexp $rows {^run,xcmp_h,,trip,missing,,,,undecided,}]] \
        [llength [lsearch -all -regexp $rows {^saturation,xcmp_h.xm[12],cmp_h_input,xcmp_h trip,tt,[0-9.]+,tt,}]]
}

test check-stop-first "a run that stops first in the plan is undecided, the other is judged, and the report is written" -body {
    stop_check first
} -result {1 {check: 0 rules failed, 1 runs undecided of 2} 1 2 1 2}

test check-stop-last "a run that stops last in the plan is undecided, the other is judged, and the report is written" -body {
    stop_check last
} -result {1 {check: 0 rules failed, 1 runs undecided of 2} 1 2 1 2}
