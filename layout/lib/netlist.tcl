package require nersize::netlist

namespace eval layout {
    variable passive_models {rppd rhigh cap_cmim}
}

proc layout::micrometres {params key name} {
    if {![dict exists $params $key]} {error "$name has no $key"}
    return [expr {[::nersize::netlist::value [dict get $params $key]] * 1e6}]
}

# Transistors, resistors and capacitors of one subcircuit, with W and L in
# micrometres.
proc layout::read_subckt {path cell} {
    variable passive_models
    set devices [dict create]
    foreach instance [::nersize::netlist::instances [::nersize::netlist::read $path] $cell] {
        set name [dict get $instance name]
        set nets [dict get $instance nets]
        set model [dict get $instance model]
        set params [dict get $instance params]
        if {$model in $passive_models} {
            dict set devices $name [passive_device $name $model $nets $params]
            continue
        }
        if {[llength $nets] != 4} {
            error "$name: expected four terminals, found '$nets'"
        }
        foreach key {w l ng m} {
            if {![dict exists $params $key]} {error "$name has no $key"}
        }
        lassign $nets drain gate source bulk
        dict set devices $name [dict create model $model \
            drain $drain gate $gate source $source bulk $bulk \
            w [micrometres $params w $name] \
            l [micrometres $params l $name] \
            ng [expr {int([dict get $params ng])}] \
            m [expr {int([dict get $params m])}]]
    }
    if {[dict size $devices] == 0} {
        error "no devices found for $cell in $path"
    }
    return $devices
}

# A resistor has two ends and its substrate, a capacitor its top and
# bottom plates. Each instance is drawn once, so m must be 1.
proc layout::passive_device {name model nets params} {
    set count [expr {$model eq "cap_cmim" ? 2 : 3}]
    if {[llength $nets] != $count} {
        error "$name: expected $count terminals, found '$nets'"
    }
    if {[dict exists $params m] && [dict get $params m] != 1} {
        error "$name: m=[dict get $params m] is not drawn, repeat the instance"
    }
    set device [dict create model $model nets [lrange $nets 0 1] \
        w [format %.3f [micrometres $params w $name]] \
        l [format %.3f [micrometres $params l $name]]]
    if {$count == 3} {dict set device bulk [lindex $nets 2]}
    return $device
}
