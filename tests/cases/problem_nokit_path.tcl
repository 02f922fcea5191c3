# a netlist from another kit's folder

netlist /pdk/nokit/libs.ref/nokit_cells/spice/cells.spice
