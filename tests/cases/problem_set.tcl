# a variable
netlist tests/cases/problem_cell.spice
match pair {
    xcmp.xm1
    xcmp.xm2
}
set x 1
