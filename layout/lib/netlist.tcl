package require nersize::netlist

namespace eval layout {}

# Transistors of one subcircuit, with W and L in micrometres.
proc layout::read_subckt {path cell} {
    set devices [dict create]
    foreach instance [::nersize::netlist::instances [::nersize::netlist::read $path] $cell] {
        set name [dict get $instance name]
        set nets [dict get $instance nets]
        if {[llength $nets] != 4} {
            error "$name: expected four terminals, found '$nets'"
        }
        set params [dict get $instance params]
        foreach key {w l ng m} {
            if {![dict exists $params $key]} {error "$name has no $key"}
        }
        lassign $nets drain gate source bulk
        dict set devices $name [dict create model [dict get $instance model] \
            drain $drain gate $gate source $source bulk $bulk \
            w [expr {[::nersize::netlist::value [dict get $params w]] * 1e6}] \
            l [expr {[::nersize::netlist::value [dict get $params l]] * 1e6}] \
            ng [expr {int([dict get $params ng])}] \
            m [expr {int([dict get $params m])}]]
    }
    if {[dict size $devices] == 0} {
        error "no devices found for $cell in $path"
    }
    return $devices
}
