# a group name used twice
netlist tests/cases/problem_cell.spice
match pair {
    xcmp.xm1
    xcmp.xm2
}
saturate pair -trip xcmp {xcmp.xm1 xcmp.xm2}
