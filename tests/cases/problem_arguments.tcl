# a match without its devices
netlist tests/cases/problem_cell.spice
match pair {
    xcmp.xm1
    xcmp.xm2
}
match mirror
