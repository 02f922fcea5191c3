# a Tcl command by its namespace
netlist tests/cases/problem_cell.spice
match pair {
    xcmp.xm1
    xcmp.xm2
}
::tcl::array::set x {a 1}
