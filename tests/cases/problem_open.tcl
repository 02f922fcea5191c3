# a brace left open
netlist tests/cases/problem_cell.spice
match pair {
    xcmp.xm1
    xcmp.xm2
