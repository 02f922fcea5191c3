package ifneeded nersize::netlist 0.1 [list source [file join $dir lib netlist.tcl]]
