# Bias start-up cases with and without the start-up device XM8, from the printed runs of bias_ic and bias_ramp.
#   tclsh startup.tcl CORNERS WITH_IC WITH_RAMP WITHOUT_IC WITHOUT_RAMP

namespace eval ::startup {
    # a case has reached the normal point when its final VBN is this close to the op's
    variable tolerance 0.01
    variable ramps {slow_cold 1.0 slow_cold 100.0 fast_hot 1.0 fast_hot 100.0}
    # cases that must fail without XM8, besides every .ic case
    variable must_fail_ramps {slow_cold}
}

# bench -> case -> figures, from lines such as "bias_ic tt: vbn_end_v=0.78345, ..."
proc ::startup::read_runs {path bench} {
    if {![file readable $path]} {error "$path cannot be read"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set runs {}
    foreach line [split $text \n] {
        if {![regexp "^$bench (\[a-z0-9_\]+)( ramp_us=(\[0-9.\]+))?: (.*)\$" $line -> corner -> ramp rest]} continue
        set case [expr {$ramp eq "" ? $corner : "$corner $ramp"}]
        if {[dict exists $runs $case]} {error "$path: $bench $case is printed twice"}
        set figures {}
        foreach item [split $rest ,] {
            set item [string trim $item]
            if {![regexp {^(\w+)=(\S+)$} $item -> name value]} {
                error "$path: $bench $case did not run: [string trim $rest]"
            }
            if {![string is double -strict $value]} {
                error "$path: $bench $case prints $name=$value, which is not a number"
            }
            dict set figures $name $value
        }
        dict set runs $case $figures
    }
    return $runs
}

proc ::startup::figure {runs case name path} {
    if {![dict exists $runs $case]} {error "$path has no run for $case"}
    if {![dict exists $runs $case $name]} {error "$path: the run for $case prints no $name"}
    return [dict get $runs $case $name]
}

proc ::startup::started {end normal} {
    variable tolerance
    if {$normal <= 0} {error "a normal VBN of $normal V is no operating point"}
    expr {abs($end - $normal) <= $tolerance * $normal}
}

# One row a case: {kind case normal with_end with_started without_end without_started startup_vdd}
proc ::startup::cases {corners with_ic with_ramp without_ic without_ramp} {
    variable ramps
    set rows {}
    foreach {path bench} [list $with_ic bias_ic $with_ramp bias_ramp $without_ic bias_ic $without_ramp bias_ramp] \
            key {with_ic with_ramp without_ic without_ramp} {
        set runs($key) [read_runs $path $bench]
    }
    foreach corner $corners {
        set normal [figure $runs(with_ic) $corner vbn_normal_v $with_ic]
        set normals($corner) $normal
        set with [figure $runs(with_ic) $corner vbn_end_v $with_ic]
        set without [figure $runs(without_ic) $corner vbn_end_v $without_ic]
        lappend rows [list ic $corner $normal $with [started $with $normal] $without [started $without $normal] -]
    }
    foreach {corner ramp} $ramps {
        if {![info exists normals($corner)]} {error "no .ic case at $corner, which the ramps need for the normal point"}
        set normal $normals($corner)
        set case "$corner $ramp"
        set with [figure $runs(with_ramp) $case vbn_end_v $with_ramp]
        set supply [figure $runs(with_ramp) $case startup_vdd_v $with_ramp]
        set without [figure $runs(without_ramp) $case vbn_end_v $without_ramp]
        lappend rows [list ramp $case $normal $with [started $with $normal] $without [started $without $normal] $supply]
    }
    return $rows
}

# Messages for every case that breaks a requirement, and the cases that show nothing about XM8
proc ::startup::verdict {rows} {
    variable must_fail_ramps
    set failed {}
    set idle {}
    foreach row $rows {
        lassign $row kind case normal with with_started without without_started
        if {!$with_started} {
            lappend failed "$kind $case does not reach the normal point with XM8 (VBN $with V against $normal V)"
        }
        if {$without_started} {
            if {$kind eq "ic" || [lindex $case 0] in $must_fail_ramps} {
                lappend failed "$kind $case starts without XM8 too, so it shows nothing about the start-up"
            } else {
                lappend idle "$kind $case"
            }
        }
    }
    list $failed $idle
}

proc ::startup::main {arguments} {
    if {[llength $arguments] != 5} {
        puts stderr "usage: tclsh startup.tcl CORNERS WITH_IC WITH_RAMP WITHOUT_IC WITHOUT_RAMP"
        return 2
    }
    set corners [split [lindex $arguments 0] ,]
    if {[catch {cases $corners {*}[lrange $arguments 1 end]} rows]} {
        puts stderr "error: $rows"
        return 1
    }
    lassign [verdict $rows] failed idle

    puts [format "%-5s %-22s %9s %9s %-8s %9s %-8s %s" kind case "normal V" "with V" "" "without" "" "VDD at 90 %"]
    foreach row $rows {
        lassign $row kind case normal with with_started without without_started supply
        if {$supply ne "-"} {set supply [format %.3f $supply]}
        puts [format "%-5s %-22s %9.4f %9.4f %-8s %9.4f %-8s %s" $kind $case $normal $with \
            [expr {$with_started ? "starts" : "stuck"}] $without \
            [expr {$without_started ? "starts" : "stuck"}] $supply]
    }
    foreach case $idle {puts "starts without XM8, shows nothing about the start-up: $case"}
    foreach message $failed {puts "error: $message"}
    return [expr {[llength $failed] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::startup::main $argv]
}
