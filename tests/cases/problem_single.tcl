# a match of one device
netlist tests/cases/problem_cell.spice
match pair {
    xcmp.xm1
    xcmp.xm2
}
match mirror {xcmp.xm3}
