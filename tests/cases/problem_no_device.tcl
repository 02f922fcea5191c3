# a device the netlist lacks
netlist tests/cases/problem_cell.spice
match pair {
    xcmp.xm1
    xcmp.xm2
}
match mirror {xcmp.xm3 xcmp.xm9}
