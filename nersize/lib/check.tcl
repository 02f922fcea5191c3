# nersize check: the sizing rules, fresh, at every corner of the limits file

namespace eval ::nersize::check {}

# Netlist text for a deck, without comments and without .end
proc ::nersize::check::netlist_text {problem} {
    set lines {}
    foreach line [split [::nersize::problem::read_text [dict get $problem netlist] netlist] \n] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$word eq "" || [string index $word 0] eq "*" || $word eq ".end"} continue
        lappend lines $line
    }
    return [join $lines \n]
}

# The top subcircuit's body, placed at the top level so that its nets can be driven
proc ::nersize::check::top_body {problem} {
    set top [dict get $problem top]
    set lines {}
    set inside 0
    foreach line [split [::nersize::problem::read_text [dict get $problem netlist] netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [string equal -nocase [lindex $words 1] $top]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} break
        if {$head eq "" || [string index $head 0] eq "*"} continue
        lappend lines $line
    }
    return [join $lines \n]
}

# ngspice node names of a device's four terminals, with the top body flattened
proc ::nersize::check::terminals {problem path} {
    set circuits [dict get $problem circuits]
    set names [split $path .]
    set instances {}
    for {set depth 1} {$depth <= [llength $names]} {incr depth} {
        lappend instances [::nersize::problem::instance $problem [join [lrange $names 0 $depth-1] .]]
    }
    set nodes {}
    foreach net [lrange [dict get [lindex $instances end] nets] 0 3] {
        set net [string tolower $net]
        # up through the ports until the net is internal to a cell or reaches the top
        for {set level [expr {[llength $instances] - 1}]} {$level > 0 && $net ne "0"} {incr level -1} {
            set parent [lindex $instances $level-1]
            set model [::nersize::problem::find_circuit $circuits [dict get $parent model]]
            set ports [lmap port [dict get $circuits $model ports] {string tolower $port}]
            set position [lsearch -exact $ports $net]
            if {$position < 0} {
                set net "[join [lrange $names 0 $level-1] .].$net"
                break
            }
            set net [string tolower [lindex [dict get $parent nets] $position]]
        }
        lappend nodes $net
    }
    return $nodes
}

proc ::nersize::check::voltage {node} {
    if {$node eq "0"} {return 0}
    return "v($node)"
}

# ngspice's transient op gives a state that is no DC solution of the circuit
set ::nersize::check::refused {
    {Transient op started} {an op converged only through the transient-op fallback}
}

# Ends of the final bracket at which a trip run reads its devices, and the
# point of an output-high run
proc ::nersize::check::ends {output} {
    if {$output eq "high"} {return h}
    return {a b}
}

# One trip-point deck: the devices of every group judged at this comparator and
# output state, at one corner. shifts is a dict of device -> delvto in V.
proc ::nersize::check::deck {problem trip output corner devices shifts} {
    set bench [dict get $problem benches trip]
    set bench_text [::nersize::problem::read_text $bench bench]
    set comparator [::nersize::problem::comparator $problem $trip]
    set circuit [::nersize::problem::find_circuit [dict get $problem circuits] [dict get $comparator model]]
    set ports [lmap port [dict get $problem circuits $circuit ports] {string tolower $port}]
    set output_net [string tolower [lindex [dict get $comparator nets] [lsearch -exact $ports out]]]

    set lines [list "* nersize check: $trip, output $output, corner [dict get $corner name]"]
    lappend lines {*}[::nersize::kit::corner_lines $corner]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    if {[dict exists $corner params]} {
        dict for {key value} [dict get $corner params] {lappend lines ".param $key=$value"}
    }
    lappend lines [netlist_text $problem] "" "* [dict get $problem top] at the top level" [top_body $problem] ""

    set instances {}
    foreach device $devices {
        set model [dict get [::nersize::problem::device $problem $device] model]
        lappend instances @n.$device.n$model
    }
    lappend lines .control "set trip_output = $output_net" \
        "set trip_drive = [expr {$output eq "high" ? 1 : 0}]" \
        "save all [join [lmap instance $instances {format {%s[vdss] %s[vds]} $instance $instance}]]"
    dict for {device shift} $shifts {
        set model [dict get [::nersize::problem::device $problem $device] model]
        lappend lines "alter @n.$device.n$model\[delvto\] = $shift"
    }
    lappend lines .endc ""
    lappend lines [join [lrange [split $bench_text \n] 1 end] \n]

    # readout, from the last sweep that crossed or from the output-high op
    set figures {trip_ramp_a trip_level_a trip_ramp_b trip_level_b trip_sweeps trip_misses trip_backs}
    if {$output eq "high"} {
        lappend figures high_level
        lappend lines .control {setplot $high_plot}
    } else {
        lappend lines .control {setplot $trip_plot}
    }
    set printed {}
    foreach end [ends $output] {
        # an op's vectors are scalars, which take no index
        set at [dict get {a {[trip_a]} b {[trip_b]} h {}} $end]
        set index 0
        foreach device $devices instance $instances {
            incr index
            foreach terminal {d g s b} node [terminals $problem $device] {
                set voltage [voltage $node]
                if {$voltage ne "0"} {append voltage $at}
                lappend lines "let v${terminal}_${index}_$end = $voltage"
                lappend printed v${terminal}_${index}_$end
            }
            lappend lines "let vdss_${index}_$end = $instance\[vdss\]$at"
            lappend lines "let vds_model_${index}_$end = $instance\[vds\]$at"
            lappend printed vdss_${index}_$end vds_model_${index}_$end
        }
    }
    foreach figure $printed {
        lappend lines "print $figure"
    }
    lappend lines .endc .end
    return [list [join $lines \n]\n [concat $figures $printed]]
}

# Judges how a run's search ended, as an error that gives its reason. The two
# ends of a trip run's last bracket must both lie within 0.45 to 0.55 of the
# supply and within 0.02 of each other, or the trip is unresolved. An
# output-high run must reach 0.9.
proc ::nersize::check::ending {trip output corner figures} {
    set run "$trip, output $output, at $corner"
    if {$output eq "high"} {
        set level [dict get $figures high_level]
        if {$level < 0.9} {
            error [format "%s: convergence error, the output reads %.3f of the supply 20 mV past the trip point, below 0.9" \
                $run $level]
        }
        return
    }
    set level_a [dict get $figures trip_level_a]
    set level_b [dict get $figures trip_level_b]
    set bracket [format "between %.7g V (%.3f) and %.7g V (%.3f) after %d sweeps" \
        [dict get $figures trip_ramp_a] $level_a [dict get $figures trip_ramp_b] $level_b \
        [expr {int([dict get $figures trip_sweeps])}]]
    foreach level [list $level_a $level_b] {
        if {$level < 0.45 || $level > 0.55} {
            error "$run: unresolved trip, the search ends $bracket, outside 0.45 to 0.55 of the supply"
        }
    }
    set step [expr {abs($level_a - $level_b)}]
    if {$step > 0.02} {
        error [format "%s: unresolved trip, the search ends %s, a step of %.3f over 0.02" $run $bracket $step]
    }
}

# A device's margin at the end of the bracket where it is least, with that end's figures
proc ::nersize::check::end_margin {model index output figures} {
    set least {}
    foreach end [ends $output] {
        set drain [dict get $figures vd_${index}_$end]
        set source [dict get $figures vs_${index}_$end]
        set vdss [dict get $figures vdss_${index}_$end]
        set margin [::nersize::rules::margin $model $drain $source $vdss]
        set vds [::nersize::rules::drain_source $model $drain $source]
        set model_vds [dict get $figures vds_model_${index}_$end]
        # a wrong node shows as a V_DS that the model does not see
        if {abs($vds - abs($model_vds)) > 1e-3} {
            error "V_DS from the nodes is $vds V, the model's is $model_vds V"
        }
        if {$least eq "" || $margin < [dict get $least margin]} {
            set least [dict create margin $margin end $end vdss $vdss \
                terminals [lmap terminal {d g s b} {dict get $figures v${terminal}_${index}_$end}]]
        }
    }
    return $least
}

# A device's rule from its margins at the decided corners and the corners left
# open, as the state and the worst corner and margin. A failure at a decided
# corner stands whatever the open corners would give.
proc ::nersize::check::device_state {pairs open} {
    if {![llength $pairs]} {
        if {![llength $open]} {error "no corner decided or open"}
        return [list undecided [list "" ""]]
    }
    set worst [::nersize::rules::worst $pairs]
    if {![::nersize::rules::saturated [lindex $worst 1]]} {return [list fail $worst]}
    if {[llength $open]} {return [list undecided $worst]}
    return [list pass $worst]
}

# Plans, runs and judges the saturation margins. Options: -corners, -groups, -shifts, -job.
proc ::nersize::check::run {problem args} {
    set options [dict merge [dict create -corners {} -groups {} -shifts {} -job check] $args]
    foreach key [dict keys $options] {
        if {$key ni {-corners -groups -shifts -job}} {error "unknown option $key"}
    }
    if {![dict exists $problem benches trip]} {
        error "[dict get $problem file]: no trip bench, which the electrical rule needs"
    }
    set limits [dict get $problem limits]
    set corners [::nersize::limits::corners $limits]
    if {[llength [dict get $options -corners]]} {
        set corners [lmap name [dict get $options -corners] {
            if {![dict exists $limits corners $name]} {error "no corner $name in the limits file"}
            dict get $limits corners $name
        }]
    }
    set groups [dict get $problem saturates]
    if {[llength [dict get $options -groups]]} {
        set chosen {}
        foreach name [dict get $options -groups] {
            if {![dict exists $groups $name]} {error "no saturate group $name"}
            dict set chosen $name [dict get $groups $name]
        }
        set groups $chosen
    }

    # one run for each comparator, output state and corner
    set sets {}
    dict for {name group} $groups {
        set key [list [dict get $group trip] [dict get $group output]]
        foreach device [dict get $group devices] {
            if {![dict exists $sets $key] || $device ni [dict get $sets $key]} {
                dict lappend sets $key $device
            }
        }
    }
    set runs {}
    set plan {}
    dict for {key devices} $sets {
        lassign $key trip output
        foreach corner $corners {
            set name "$trip-$output-[dict get $corner name]"
            lassign [deck $problem $trip $output $corner $devices [dict get $options -shifts]] text figures
            lappend runs [dict create name $name deck $text figures $figures refuse $::nersize::check::refused]
            dict set plan $name [list $trip $output [dict get $corner name] $devices]
        }
    }
    set outcome [::nersize::pool::outcomes [dict get $options -job] $runs]

    # A run that stopped, ended unresolved or cannot be read is undecided, and
    # none of its margins count.
    set undecided {}
    set margins {}
    set trips {}
    dict for {name entry} $plan {
        lassign $entry trip output corner devices
        set run [dict create trip $trip output $output corner $corner]
        set said "$trip, output $output, at $corner"
        if {[dict exists $outcome failed $name]} {
            lappend undecided [dict merge $run [dict create reason "$said: stopped: [dict get $outcome failed $name]"]]
            continue
        }
        set figures [dict get $outcome results $name]
        set point [dict create]
        foreach key {trip_ramp_a trip_level_a trip_ramp_b trip_level_b trip_sweeps trip_misses trip_backs high_level} {
            if {[dict exists $figures $key]} {dict set point $key [dict get $figures $key]}
        }
        if {[catch {ending $trip $output $corner $figures} message]} {
            dict set point unresolved 1
            dict set trips [list $trip $output] $corner $point
            lappend undecided [dict merge $run [dict create reason $message]]
            continue
        }
        dict set trips [list $trip $output] $corner $point
        set leasts {}
        set index 0
        foreach device $devices {
            incr index
            set model [dict get [::nersize::problem::device $problem $device] model]
            if {[catch {end_margin $model $index $output $figures} least]} {
                lappend undecided [dict merge $run [dict create reason "$said: $device: $least"]]
                set leasts {}
                break
            }
            dict set leasts $device $least
        }
        dict for {device least} $leasts {
            dict set margins [list $trip $output $device] $corner $least
        }
    }

    set electrical {}
    dict for {name group} $groups {
        set key [list [dict get $group trip] [dict get $group output]]
        foreach device [dict get $group devices] {
            set points [expr {[dict exists $margins [list {*}$key $device]] ? [dict get $margins [list {*}$key $device]] : {}}]
            set pairs {}
            set open {}
            foreach corner $corners {
                set corner_name [dict get $corner name]
                if {[dict exists $points $corner_name]} {
                    lappend pairs [list $corner_name [dict get $points $corner_name margin]]
                } else {
                    lappend open $corner_name
                }
            }
            lassign [device_state $pairs $open] state worst
            lappend electrical [dict create device $device group $name trip [dict get $group trip] \
                output [dict get $group output] margins $pairs points $points undecided $open \
                worst_corner [lindex $worst 0] least [lindex $worst 1] \
                state $state pass [expr {$state eq "pass"}]]
        }
    }

    return [dict create corners [lmap corner $corners {dict get $corner name}] \
        electrical $electrical trips $trips runs [llength $runs] undecided $undecided]
}

# Matched groups with the sizes that differ, read from the netlist alone
proc ::nersize::check::geometric {problem} {
    set geometric {}
    dict for {name devices} [dict get $problem matches] {
        set sized [lmap device $devices {
            list $device [dict get [::nersize::problem::device $problem $device] params]
        }]
        set differences [::nersize::rules::differences $sized]
        lappend geometric [dict create group $name devices $devices \
            messages [lmap difference $differences {::nersize::rules::difference_text $name $difference}]]
    }
    return $geometric
}

# Rows nersize:rules:ITEM of a pending list, as item -> reason
proc ::nersize::check::pending {path} {
    set rows {}
    if {![file exists $path]} {return $rows}
    foreach line [split [::nersize::problem::read_text $path "pending list"] \n] {
        if {[regexp {^nersize:rules:(\S+)\s+(.*)$} $line -> item reason]} {
            dict set rows $item [string trim $reason]
        }
    }
    return $rows
}

# Splits the failures into those listed as pending and those not, finds listed
# items that pass, and names the undecided runs and the rules they leave open.
proc ::nersize::check::verdict {result pending} {
    set failed {}
    set failed_items {}
    set listed {}
    set stale {}
    set open {}
    set items {}
    foreach entry [dict get $result electrical] {
        set item [dict get $entry device]
        lappend items $item
        if {[dict get $entry state] eq "undecided"} {
            lappend open "$item: undecided at [join [dict get $entry undecided] {, }]"
        }
        if {[dict get $entry state] ne "fail"} continue
        set message [format "%s: saturation margin %.0f mV at %s, below %.0f mV" $item \
            [expr {1000 * [dict get $entry least]}] [dict get $entry worst_corner] \
            [expr {1000 * $::nersize::rules::least_margin}]]
        if {[dict exists $pending $item]} {
            lappend listed $message
        } else {
            lappend failed $message
            lappend failed_items $item
        }
    }
    foreach entry [dict get $result geometric] {
        set item [dict get $entry group]
        lappend items $item
        foreach message [dict get $entry messages] {
            if {[dict exists $pending $item]} {
                lappend listed $message
            } else {
                lappend failed $message
                if {$item ni $failed_items} {lappend failed_items $item}
            }
        }
    }
    dict for {item reason} $pending {
        if {$item ni $items} continue
        set fails 0
        foreach entry [dict get $result electrical] {
            if {[dict get $entry device] eq $item && ![dict get $entry pass]} {set fails 1}
        }
        foreach entry [dict get $result geometric] {
            if {[dict get $entry group] eq $item && [llength [dict get $entry messages]]} {set fails 1}
        }
        if {!$fails} {lappend stale "nersize:rules:$item is listed in the pending list, but it passes"}
    }
    set undecided [lmap run [dict get $result undecided] {dict get $run reason}]
    return [dict create failed $failed failed_items $failed_items listed $listed stale $stale \
        undecided $undecided open $open]
}

# The closing line, which scripts read for both counts
proc ::nersize::check::summary {result verdict} {
    format "check: %d rules failed, %d runs undecided of %d" [llength [dict get $verdict failed_items]] \
        [llength [dict get $result undecided]] [dict get $result runs]
}
