set here [file dirname [file normalize [info script]]]
foreach library [lsort [glob -directory [file join $here lib] *.tcl]] {
    source $library
}

set cell $env(CELL)
layout::open_cell $cell
set devices [layout::read_subckt $env(NETLIST) $cell]

# rows, bottom up
set rows {}
lappend rows [layout::plain_row sink nmos VSS $devices {XM5 XM7 XM9 XM11}]
lappend rows [layout::matched_row pair nmos VSS $devices XM1 XM2]
lappend rows [layout::matched_row mirror pmos VDD $devices XM3 XM4]
lappend rows [layout::plain_row output pmos VDD $devices {XM6 XM8 XM10}]
set rows [layout::stack_rows [lmap row $rows {layout::plan_row $row}]]

set spines [layout::draw_rows $rows]
set rings [layout::ring_boxes $rows]

# guard rings
layout::tap_ring ptap [dict get $rings sink]
layout::tap_ring ptap [dict get $rings pair]
layout::tap_ring ntap [dict get $rings mirror]
layout::tap_ring ntap [dict get $rings output]

# labels
layout::label_nets $rows $spines {INP INN OUT VBN} {n1 x y yb tail}
layout::rail_label VSS [dict get $rings pair]
layout::rail_label VDD [dict get $rings mirror]

layout::write_gds $cell
quit -noprompt
