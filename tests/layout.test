source [file join $::root blocks rc_oscillator layout lib netlist.tcl]

test layout-sizes "the layout reads W and L in micrometres" -body {
    set device [dict get [layout::read_subckt [file join $::root build netlist comparator_h.spice] comparator_h] XM1]
    list [format %.2f [dict get $device w]] [format %.2f [dict get $device l]] [dict get $device ng] [dict get $device gate]
} -result {10.00 2.00 2 INN}

test layout-no-ng "a transistor with no ng stops the layout" -body {
    layout::read_subckt [file join $::root tests cases layout_no_ng.spice] cell
} -returnCodes error -result {XM1 has no ng}

test layout-three-nets "a transistor with three terminals stops the layout" -body {
    layout::read_subckt [file join $::root tests cases layout_three_nets.spice] cell
} -returnCodes error -match glob -result {XM1: expected four terminals*}

test layout-no-cell "a cell that the netlist lacks stops the layout" -body {
    layout::read_subckt [file join $::root tests cases layout_no_ng.spice] comparator_h
} -returnCodes error -result {no subcircuit comparator_h}
