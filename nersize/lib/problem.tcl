# Problem file, evaluated in a safe interpreter that offers only the problem commands

namespace eval ::nersize::problem {
    variable commands {netlist limits bench match saturate design aging}
    variable transistors {sg13_hv_nmos sg13_hv_pmos}
}

proc ::nersize::problem::read_text {path what} {
    if {![file readable $path]} {error "$what $path cannot be read"}
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# Returns a dict with file, netlist, circuits, top, limits_file, limits, benches,
# matches, saturates, designs and aging.
proc ::nersize::problem::read {path} {
    variable commands
    set text [read_text $path "problem file"]
    ::nersize::kit::refuse_foreign $path $text
    set problem [dict create file $path netlist "" circuits {} top "" limits_file "" \
        limits {} benches {} matches {} saturates {} designs {} aging ""]

    set interp [interp create -safe]
    foreach command [$interp eval {info commands}] {
        $interp hide $command
    }
    # commands under ::tcl and ::oo stay callable by their full names
    foreach child [$interp invokehidden namespace children ::] {
        $interp invokehidden namespace delete $child
    }
    foreach command $commands {
        $interp alias $command ::nersize::problem::command_$command ::nersize::problem::current
    }
    variable current $problem

    # command by command, so that an error can name its line
    set line 1
    set script ""
    set start 1
    set status ok
    foreach physical [split $text \n] {
        if {$script eq ""} {set start $line}
        append script $physical \n
        incr line
        # a backslash at the end of a line joins the next one
        if {![info complete $script] || [regexp {(?:^|[^\\])(?:\\\\)*\\\n$} $script]} continue
        if {[catch {$interp invokehidden eval $script} message]} {
            set status [list $start $message]
            break
        }
        set script ""
    }
    interp delete $interp
    if {$status ne "ok"} {
        lassign $status start message
        error "$path:$start: $message"
    }
    if {[string trim $script] ne ""} {error "$path:$start: command is not complete"}

    set problem $current
    unset current
    foreach key {netlist limits_file} command {netlist limits} {
        if {[dict get $problem $key] eq ""} {error "$path: no $command command"}
    }
    return $problem
}

proc ::nersize::problem::usage {name arguments expected} {
    error "wrong arguments \"$name $arguments\", should be \"$name $expected\""
}

proc ::nersize::problem::command_netlist {state args} {
    upvar #0 $state problem
    if {[llength $args] != 1} {usage netlist $args PATH}
    if {[dict get $problem netlist] ne ""} {error "the netlist is already given"}
    set path [lindex $args 0]
    set text [read_text $path netlist]
    ::nersize::kit::refuse_foreign $path $text
    set circuits [::nersize::netlist::read $path]
    dict set problem netlist $path
    dict set problem circuits $circuits
    dict set problem top [top $circuits $path]
}

proc ::nersize::problem::command_limits {state args} {
    upvar #0 $state problem
    if {[llength $args] != 1} {usage limits $args PATH}
    if {[dict get $problem limits_file] ne ""} {error "the limits file is already given"}
    set path [lindex $args 0]
    dict set problem limits [::nersize::limits::read $path]
    dict set problem limits_file $path
}

proc ::nersize::problem::command_bench {state args} {
    upvar #0 $state problem
    if {[llength $args] != 2} {usage bench $args "NAME PATH"}
    lassign $args name path
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {error "bench name '$name' is not a plain lower-case name"}
    if {[dict exists $problem benches $name]} {error "bench $name is given twice"}
    set text [read_text $path "bench"]
    ::nersize::kit::refuse_foreign $path $text
    dict set problem benches $name $path
}

proc ::nersize::problem::command_match {state args} {
    upvar #0 $state problem
    if {[llength $args] != 2} {usage match $args "NAME {DEVICE DEVICE ...}"}
    lassign $args name devices
    group_name $problem $name
    if {[llength $devices] < 2} {error "match $name needs at least two devices"}
    set models {}
    foreach device $devices {
        lappend models [dict get [device $problem $device] model]
    }
    if {[llength [lsort -unique $models]] > 1} {
        error "match $name mixes device kinds ([join [lsort -unique $models] {, }])"
    }
    dict set problem matches $name [lmap device $devices {string tolower $device}]
}

proc ::nersize::problem::command_saturate {state args} {
    variable transistors
    upvar #0 $state problem
    set expected "NAME -trip INSTANCE ?-output high? {DEVICE ...}"
    if {[llength $args] ni {4 6}} {usage saturate $args $expected}
    set name [lindex $args 0]
    set devices [lindex $args end]
    set output trip
    foreach {option value} [lrange $args 1 end-1] {
        switch -- $option {
            -trip {set trip [string tolower $value]}
            -output {
                if {$value ne "high"} {error "saturate $name: -output takes high, not '$value'"}
                set output high
            }
            default {usage saturate $args $expected}
        }
    }
    if {![info exists trip]} {usage saturate $args $expected}
    group_name $problem $name
    comparator $problem $trip
    if {![llength $devices]} {error "saturate $name names no device"}
    foreach device $devices {
        set model [dict get [device $problem $device] model]
        if {$model ni $transistors} {
            error "saturate $name: $device is a $model, not a transistor"
        }
    }
    dict set problem saturates $name [dict create trip $trip output $output \
        devices [lmap device $devices {string tolower $device}]]
}

proc ::nersize::problem::command_design {state args} {
    upvar #0 $state problem
    set expected "NAME -devices {DEVICE ...} -min VALUE -max VALUE -grid VALUE"
    if {[llength $args] != 9} {usage design $args $expected}
    set name [lindex $args 0]
    set design {}
    foreach {option value} [lrange $args 1 end] {
        if {$option ni {-devices -min -max -grid}} {usage design $args $expected}
        dict set design [string range $option 1 end] $value
    }
    if {[dict size $design] != 4} {usage design $args $expected}
    if {[dict exists $problem designs $name]} {error "design $name is given twice"}
    foreach key {min max grid} {
        dict set design $key [::nersize::netlist::value [dict get $design $key]]
    }
    if {[dict get $design min] <= 0 || [dict get $design min] > [dict get $design max]
            || [dict get $design grid] <= 0} {
        error "design $name: the range [dict get $design min] to [dict get $design max] on a grid of [dict get $design grid] is empty"
    }
    foreach device [dict get $design devices] {device $problem $device}
    dict set problem designs $name $design
}

proc ::nersize::problem::command_aging {state args} {
    upvar #0 $state problem
    if {[llength $args] != 1} {usage aging $args PATH}
    set path [lindex $args 0]
    read_text $path "aging file"
    dict set problem aging $path
}

# Lookups

proc ::nersize::problem::group_name {problem name} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {error "group name '$name' is not a plain lower-case name"}
    if {[dict exists $problem matches $name] || [dict exists $problem saturates $name]} {
        error "group $name is given twice"
    }
}

# The subcircuit that no other one instantiates
proc ::nersize::problem::top {circuits path} {
    set used {}
    dict for {name circuit} $circuits {
        foreach instance [dict get $circuit instances] {
            lappend used [string tolower [dict get $instance model]]
        }
    }
    set tops {}
    dict for {name circuit} $circuits {
        if {$name ne "" && [string tolower $name] ni $used} {lappend tops $name}
    }
    if {[llength $tops] != 1} {
        error "$path has [llength $tops] top subcircuits ([join $tops {, }]), and nersize needs one"
    }
    return [lindex $tops 0]
}

proc ::nersize::problem::find_circuit {circuits name} {
    dict for {key circuit} $circuits {
        if {[string equal -nocase $key $name]} {return $key}
    }
    return ""
}

# Instance dict of a dotted path below the top, with 'circuit' (where it sits) and 'path'
proc ::nersize::problem::instance {problem path} {
    if {[dict get $problem netlist] eq ""} {error "$path is named before the netlist"}
    set circuits [dict get $problem circuits]
    set circuit [dict get $problem top]
    set names [split [string tolower $path] .]
    foreach name $names {
        if {$circuit eq ""} {error "no device $path in [dict get $problem netlist]"}
        set found ""
        foreach candidate [dict get $circuits $circuit instances] {
            if {[string equal -nocase [dict get $candidate name] $name]} {
                set found $candidate
                break
            }
        }
        if {$found eq ""} {error "no device $path in [dict get $problem netlist]"}
        dict set found circuit $circuit
        set circuit [find_circuit $circuits [dict get $found model]]
    }
    dict set found path [string tolower $path]
    return $found
}

# A kit device: an instance whose model is no subcircuit of the netlist
proc ::nersize::problem::device {problem path} {
    set found [instance $problem $path]
    if {[find_circuit [dict get $problem circuits] [dict get $found model]] ne ""} {
        error "$path is an instance of [dict get $found model], not a device"
    }
    return $found
}

proc ::nersize::problem::comparator {problem path} {
    set found [instance $problem $path]
    set circuit [find_circuit [dict get $problem circuits] [dict get $found model]]
    if {$circuit eq ""} {error "-trip $path is a device, not a comparator instance"}
    set ports [lmap port [dict get $problem circuits $circuit ports] {string tolower $port}]
    if {"out" ni $ports} {error "-trip $path: [dict get $found model] has no OUT port"}
    return $found
}
