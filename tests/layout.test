# netlist reading, through the library's package in a child interpreter
proc read_subckt {path cell} {
    set child [layout_interp]
    try {
        $child eval [list layout::read_subckt $path $cell]
    } finally {
        interp delete $child
    }
}

test layout-sizes "the layout reads W and L in micrometres" -body {
    set device [dict get [read_subckt [file join $::root build netlist comparator_h.spice] comparator_h] XM1]
    list [format %.2f [dict get $device w]] [format %.2f [dict get $device l]] [dict get $device ng] [dict get $device gate]
} -result {10.00 2.00 2 INN}

test layout-no-ng "a transistor with no ng stops the layout" -body {
    read_subckt [file join $::root tests cases layout_no_ng.spice] cell
} -returnCodes error -result {XM1 has no ng}

test layout-three-nets "a transistor with three terminals stops the layout" -body {
    read_subckt [file join $::root tests cases layout_three_nets.spice] cell
} -returnCodes error -match glob -result {XM1: expected four terminals*}

test layout-no-cell "a cell that the netlist lacks stops the layout" -body {
    read_subckt [file join $::root tests cases layout_no_ng.spice] comparator_h
} -returnCodes error -result {no subcircuit comparator_h}

test layout-no-devices "a subcircuit with no transistors stops the layout" -body {
    read_subckt [file join $::root tests cases layout_empty.spice] cell
} -returnCodes error -match glob -result {no devices found for cell in *layout_empty.spice}

test layout-package "the library loads as a package and brings the netlist reader with it" -setup {
    set child [layout_interp]
} -body {
    $child eval {list [package present layout] [package present nersize::netlist] [info commands ::nersize::netlist::read]}
} -cleanup {interp delete $child} -result {0.1 0.1 ::nersize::netlist::read}
