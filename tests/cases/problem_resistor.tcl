# a resistor held in saturation
netlist tests/cases/problem_cell.spice
match pair {
    xcmp.xm1
    xcmp.xm2
}
saturate leg -trip xcmp {xr1}
