# Markdown and CSV reports

namespace eval ::nersize::report {}

proc ::nersize::report::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::nersize::report::csv_line {fields} {
    set quoted {}
    foreach field $fields {
        if {[regexp {[",\n]} $field]} {
            set field "\"[string map {\" \"\"} $field]\""
        }
        lappend quoted $field
    }
    return [join $quoted ,]
}

proc ::nersize::report::millivolts {value} {
    return [format %.0f [expr {1000 * $value}]]
}

# Comparators and output states of the plan, in its order, whether or not a run finished
proc ::nersize::report::trip_keys {result output} {
    set keys {}
    foreach entry [dict get $result electrical] {
        set key [list [dict get $entry trip] [dict get $entry output]]
        if {[lindex $key 1] eq $output && $key ni $keys} {lappend keys $key}
    }
    return $keys
}

proc ::nersize::report::check {folder problem result verdict} {
    set corners [dict get $result corners]
    set limits [dict get $problem limits]
    set md {}
    lappend md "# Sizing rules of [dict get $problem top], fresh" ""
    lappend md "| Input | Used |" "|---|---|"
    lappend md "| Problem | `[dict get $problem file]` |"
    lappend md "| Netlist | `[dict get $problem netlist]` |"
    lappend md "| Limits | `[dict get $problem limits_file]` |"
    lappend md "| Trip bench | `[dict get $problem benches trip]` |"
    lappend md "| Kit | [dict get $limits kit] |"
    set described {}
    foreach name $corners {
        set corner [dict get $limits corners $name]
        lappend described "$name ([dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] degC, res [dict get $corner res], cap [dict get $corner cap])"
    }
    lappend md "| Corners | [join $described {, }] |"
    lappend md "| Runs | [dict get $result runs], [llength [dict get $result undecided]] undecided |" ""
    lappend md "The aged state is not judged yet, because the aging model is not built."
    lappend md "Margins are V_DS minus PSP's vdss in mV (magnitudes for PMOS), at least\
        [millivolts $::nersize::rules::least_margin] mV. A device is judged at the trip point\
        of its comparator, where the comparator's output sits at mid-rail, or with that output\
        driven high where its group says so." ""

    lappend md "## Saturation margin" ""
    lappend md "| Device | Group | Judged at | [join $corners { | }] | Worst corner | Least | Result |"
    lappend md "|---|---|---|[string repeat ---:| [llength $corners]]---|---:|---|"
    set csv [list [csv_line {rule item group judged_at corner value worst_corner least result reason}]]
    foreach entry [dict get $result electrical] {
        set at "[dict get $entry trip] [expr {[dict get $entry output] eq "high" ? "output high" : "trip"}]"
        set state [dict get $entry state]
        set least [dict get $entry least]
        set least_text [expr {$least eq "" ? "-" : [millivolts $least]}]
        set least_csv [expr {$least eq "" ? "" : [format %.4f $least]}]
        set cells {}
        foreach name $corners {
            set found [lsearch -exact -index 0 [dict get $entry margins] $name]
            if {$found < 0} {
                lappend cells undecided
                lappend csv [csv_line [list saturation [dict get $entry device] [dict get $entry group] $at \
                    $name "" [dict get $entry worst_corner] $least_csv $state "run undecided"]]
                continue
            }
            set margin [lindex [dict get $entry margins] $found 1]
            lappend cells [millivolts $margin]
            lappend csv [csv_line [list saturation [dict get $entry device] [dict get $entry group] $at \
                $name [format %.4f $margin] [dict get $entry worst_corner] $least_csv $state ""]]
        }
        lappend md "| [dict get $entry device] | [dict get $entry group] | $at | [join $cells { | }] |\
            [dict get $entry worst_corner] | $least_text | $state |"
    }
    lappend md ""

    lappend md "## Trip points" "" "Ramp voltage in V at each comparator's trip point, with its output as a fraction\
        of the supply at the two ends of the search's last bracket and the number of sweeps it took." ""
    lappend md "| Comparator | [join $corners { | }] |" "|---|[string repeat ---:| [llength $corners]]"
    foreach key [trip_keys $result trip] {
        set points [expr {[dict exists $result trips $key] ? [dict get $result trips $key] : {}}]
        lappend md "| [lindex $key 0] | [join [lmap name $corners {
            if {![dict exists $points $name]} {
                string cat stopped
            } else {
                set point [dict get $points $name]
                set text [format "%.4f (%.3f, %.3f) %d" [dict get $point trip_ramp_a] [dict get $point trip_level_a] \
                    [dict get $point trip_level_b] [expr {int([dict get $point trip_sweeps])}]]
                if {[dict exists $point unresolved]} {append text " unresolved"}
                set text
            }
        }] { | }] |"
    }
    lappend md ""
    lappend md "Output as a fraction of the supply with the ramp 20 mV past the trip point, at least 0.9." ""
    lappend md "| Comparator | [join $corners { | }] |" "|---|[string repeat ---:| [llength $corners]]"
    foreach key [trip_keys $result high] {
        set points [expr {[dict exists $result trips $key] ? [dict get $result trips $key] : {}}]
        lappend md "| [lindex $key 0] | [join [lmap name $corners {
            if {[dict exists $points $name]} {format %.3f [dict get $points $name high_level]} else {string cat stopped}
        }] { | }] |"
    }
    lappend md ""

    lappend md "## Undecided runs" ""
    if {![llength [dict get $result undecided]]} {
        lappend md "Every run ended with its trip resolved."
    } else {
        lappend md "A run that stopped or whose trip is unresolved gives no margin, so the rules of its\
            devices are undecided at that corner." ""
        lappend md "| Comparator | Output | Corner | Reason |" "|---|---|---|---|"
    }
    foreach run [dict get $result undecided] {
        lappend md "| [dict get $run trip] | [dict get $run output] | [dict get $run corner] | [dict get $run reason] |"
        lappend csv [csv_line [list run [dict get $run trip] "" [dict get $run output] [dict get $run corner] \
            "" "" "" undecided [dict get $run reason]]]
    }
    lappend md ""

    lappend md "## Matched groups" "" "| Group | Devices | Result |" "|---|---|---|"
    foreach entry [dict get $result geometric] {
        set messages [dict get $entry messages]
        set text [expr {[llength $messages] ? [join $messages {; }] : "equal W, L, ng and m"}]
        lappend md "| [dict get $entry group] | [join [dict get $entry devices] {, }] | $text |"
        lappend csv [csv_line [list match [dict get $entry group] [dict get $entry group] "" "" \
            [join $messages {; }] "" "" [expr {[llength $messages] ? "fail" : "pass"}] ""]]
    }
    lappend md ""

    lappend md "## Verdict" ""
    if {![llength [dict get $verdict failed]] && ![llength [dict get $verdict stale]]
            && ![llength [dict get $verdict undecided]]} {
        lappend md "Every rule passes, or fails only where signoff/pending lists the item."
    }
    foreach message [dict get $verdict failed] {lappend md "- fails: $message"}
    foreach message [dict get $verdict listed] {lappend md "- fails, listed as pending: $message"}
    foreach message [dict get $verdict stale] {lappend md "- $message"}
    foreach message [dict get $verdict open] {lappend md "- $message"}
    lappend md "" [::nersize::check::summary $result $verdict]

    write_file [file join $folder report.md] "[join $md \n]\n"
    write_file [file join $folder report.csv] "[join $csv \n]\n"
}
