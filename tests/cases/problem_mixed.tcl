# an NMOS matched to a PMOS
netlist tests/cases/problem_cell.spice
match pair {
    xcmp.xm1
    xcmp.xm2
}
match mirror {xcmp.xm2 xcmp.xm4}
