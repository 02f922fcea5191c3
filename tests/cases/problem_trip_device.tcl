# a trip point on a device
netlist tests/cases/problem_cell.spice
match pair {
    xcmp.xm1
    xcmp.xm2
}
saturate input -trip xcmp.xm1 {xcmp.xm1 xcmp.xm2}
