package require layout

set devices [layout::start $env(CELL) $env(NETLIST)]

# rows, bottom up
set rows [list \
    [layout::plain_row sink nmos VSS $devices {XM5 XM7 XM9 XM11}] \
    [layout::matched_row pair nmos VSS $devices XM1 XM2] \
    [layout::matched_row mirror pmos VDD $devices XM3 XM4] \
    [layout::plain_row output pmos VDD $devices {XM6 XM8 XM10}]]

# guard rings, one for each row
set drawn [layout::draw_cell $rows {
    sink ptap
    pair ptap
    mirror ntap
    output ntap
} {n1 x y yb tail}]

layout::write_gds $env(CELL)
quit -noprompt
