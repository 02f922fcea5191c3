# a netlist that is not there

netlist tests/cases/problem_no_such.spice
