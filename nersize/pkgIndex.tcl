package ifneeded nersize 0.1 [list apply {{dir} {
    foreach module {kit netlist limits problem pool rules check report main} {
        source [file join $dir lib $module.tcl]
    }
    package provide nersize 0.1
}} $dir]

# the netlist reader alone, for the layout library inside Magic
package ifneeded nersize::netlist 0.1 [list source [file join $dir lib netlist.tcl]]
