# a group before the netlist

match pair {xcmp.xm1 xcmp.xm2}
netlist tests/cases/problem_cell.spice
