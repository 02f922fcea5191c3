package ifneeded layout 0.1 [list apply {{dir} {
    foreach module {geometry devices rows rings passives interleave cell netlist} {
        source [file join $dir lib $module.tcl]
    }
    package provide layout 0.1
}} $dir]
