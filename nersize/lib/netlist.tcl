# SPICE netlist reader

package require Tcl 8.6
package provide nersize::netlist 0.1

namespace eval ::nersize::netlist {
    namespace export read parse instances own_multipliers ideal_elements
}

# Joins '+' continuations, drops comments and returns the logical lines with
# their first physical line number.
proc ::nersize::netlist::logical_lines {text} {
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim [regsub {\s;.*$|\$ .*$} $raw {}]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "line $number: continuation with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Splits 'key=value' words off the end of an instance line.
proc ::nersize::netlist::split_params {words} {
    set params {}
    set positional {}
    foreach word $words {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> key value]} {
            if {$value eq ""} {error "parameter $key has no value"}
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "positional word '$word' after parameters"
        } else {
            lappend positional $word
        }
    }
    return [list $positional $params]
}

# Returns a dict: subckt name -> {ports {...} instances {{name nets model params line} ...}
# primitives {{name line} ...}}. Top-level instances go under the name "", and a deck's
# .control block is skipped.
proc ::nersize::netlist::parse {text} {
    set circuits [dict create "" [dict create ports {} instances {} primitives {}]]
    set current ""
    set control 0
    foreach entry [logical_lines $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".control"} {set control 1}
        if {$control} {
            if {$head eq ".endc"} {set control 0}
            continue
        }
        switch -glob -- $head {
            .subckt {
                if {$current ne ""} {error "line $number: .subckt inside .subckt $current"}
                set current [lindex $words 1]
                if {$current eq ""} {error "line $number: .subckt without a name"}
                if {[dict exists $circuits $current]} {error "line $number: .subckt $current defined twice"}
                lassign [split_params [lrange $words 2 end]] ports defaults
                dict set circuits $current [dict create ports $ports defaults $defaults instances {} primitives {}]
            }
            .ends {
                if {$current eq ""} {error "line $number: .ends without .subckt"}
                set current ""
            }
            .end - .include - .lib - .param - .option* - .temp - .global - .control - .endc {
            }
            .* {
            }
            x* {
                if {[catch {split_params [lrange $words 1 end]} found]} {
                    error "line $number: $found"
                }
                lassign $found positional params
                if {[llength $positional] < 2} {
                    error "line $number: instance [lindex $words 0] has no model"
                }
                set instance [dict create name [lindex $words 0] \
                    nets [lrange $positional 0 end-1] model [lindex $positional end] \
                    params $params line $number]
                dict with circuits $current {lappend instances $instance}
            }
            [a-z]* {
                set element [list [lindex $words 0] $number]
                dict with circuits $current {lappend primitives $element}
            }
            default {
            }
        }
    }
    if {$current ne ""} {error "netlist ends inside .subckt $current"}
    return $circuits
}

proc ::nersize::netlist::read {path} {
    if {![file readable $path]} {error "netlist $path cannot be read"}
    set channel [open $path]
    set text [::read $channel]
    close $channel
    if {[catch {parse $text} circuits]} {error "$path: $circuits"}
    return $circuits
}

# Instances of a subcircuit, as a list of instance dicts.
proc ::nersize::netlist::instances {circuits name} {
    if {![dict exists $circuits $name]} {error "no subcircuit $name"}
    return [dict get $circuits $name instances]
}

# Instances of the netlist's own subcircuits that carry m=, which ngspice can drop.
proc ::nersize::netlist::own_multipliers {circuits} {
    set found {}
    dict for {name circuit} $circuits {
        foreach instance [dict get $circuit instances] {
            set model [dict get $instance model]
            if {[dict exists $circuits $model] && $model ne ""
                    && [dict exists $instance params m]} {
                lappend found [list $name [dict get $instance name] $model]
            }
        }
    }
    return $found
}

# Elements written as SPICE primitives (R, C, V, B, M ...) rather than kit or own subcircuits.
proc ::nersize::netlist::ideal_elements {circuits} {
    set found {}
    dict for {name circuit} $circuits {
        foreach element [dict get $circuit primitives] {
            lappend found [list $name [lindex $element 0]]
        }
    }
    return $found
}

# SPICE number with an optional scale suffix, in SI units.
proc ::nersize::netlist::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> number suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix eq ""} {return [expr {double($number)}]}
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Kit transistors whose finger width W/ng lies outside the model's range.
proc ::nersize::netlist::finger_faults {circuits {minimum 0.3e-6} {maximum 10e-6}} {
    set found {}
    dict for {name circuit} $circuits {
        foreach instance [dict get $circuit instances] {
            if {[dict get $instance model] ni {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}} continue
            set params [dict get $instance params]
            foreach key {w ng} {
                if {![dict exists $params $key]} {
                    error "[dict get $instance name] in $name has no $key"
                }
            }
            set finger [expr {[value [dict get $params w]] / [value [dict get $params ng]]}]
            # a relative guard keeps 10u/1 from failing on rounding
            if {$finger < $minimum * (1 - 1e-9) || $finger > $maximum * (1 + 1e-9)} {
                lappend found [list $name [dict get $instance name] $finger]
            }
        }
    }
    return $found
}
