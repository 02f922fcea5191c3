package require layout

set devices [layout::start $env(CELL) $env(NETLIST)]

# rows, bottom up
set rows [list \
    [layout::plain_row sink nmos VSS $devices {XM10 XM6 XM9}] \
    [layout::matched_row mirror nmos VSS $devices XM3 XM4] \
    [layout::matched_row pair pmos VDD $devices XM1 XM2] \
    [layout::plain_row source pmos VDD $devices {XM11 XM5 XM7 XM8}]]

# guard rings, one for each row
set drawn [layout::draw_cell $rows {
    sink ptap
    mirror ptap
    pair ntap
    source ntap
} {n1 x y tail pb}]

layout::write_gds $env(CELL)
quit -noprompt
