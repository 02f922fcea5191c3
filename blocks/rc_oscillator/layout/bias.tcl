package require layout

set devices [layout::start $env(CELL) $env(NETLIST)]

# transistor rows, bottom up, west sides aligned
set rows [list \
    [layout::centroid_row pair nmos VSS $devices XM1 XM2] \
    [layout::plain_row start nmos VSS $devices {XM7 XM8}] \
    [layout::matched_row mirror pmos VDD $devices XM3 XM4] \
    [layout::plain_row pullup pmos VDD $devices {XM5}]]
set drawn [layout::draw_stack $rows {
    pair ptap
    start ptap
    mirror ntap
    pullup ntap
} west]
set rings [dict get $drawn rings]
set spines [dict get $drawn spines]
lassign [dict get $rings pair] - stack_bottom
lassign [dict get $rings pullup] - - - cell_top

# R1 to R5 from VSS up to s, whose end comes out on the west side
set chain [layout::resistor_chain bias_r rppd VSS $devices {XR5 XR4 XR3 XR2 XR1} east]
lassign [dict get $chain size] chain_length chain_height
set clearance 0.7
set half_ring [expr {$layout::ring_diffusion / 2.0}]
set chain_x [expr {$half_ring + $clearance + 0.3}]
set chain_y [layout::snap [expr {$stack_bottom - $half_ring - $clearance - $chain_height}]]
set heads [layout::draw_chain $chain $chain_x $chain_y]
set resistor_ring [list 0.000 [layout::snap [expr {$chain_y - $clearance - $half_ring}]] \
    [layout::snap [expr {$chain_x + $chain_length + 0.3 + $clearance + $half_ring}]] $stack_bottom]
layout::tap_ring ptap $resistor_ring
lassign $resistor_ring - cell_bottom cell_east

# dummy heads and R5's VSS end on the ring sides
foreach side {west east} ring_x [list 0.000 $cell_east] {
    foreach head [dict get $heads $side] {
        lassign $head net x0 y0 x1 y1
        if {$net ne "VSS"} continue
        layout::paint_rect m1 $ring_x $y0 [expr {$side eq "west" ? $x1 : $x0}] $y1
    }
}

# s from the pair row's track down to R1's west head
set s_head [lindex [lsearch -inline -index 0 -all [dict get $heads west] s] 0]
lassign $s_head - hx0 hy0 hx1 hy1
set drop_x [layout::snap [expr {($hx0 + $hx1) / 2.0}]]
set drop_y [layout::snap [expr {($hy0 + $hy1) / 2.0}]]
set pair [lindex [dict get $drawn rows] 0]
set s_track [dict get $pair tracks lower s]
set s_taps [lmap terminal [layout::row_terminals $pair] {
    if {[dict get $terminal net] ne "s"} continue
    dict get $terminal x
}]
layout::paint_rect m2 [expr {$drop_x - 0.15}] [expr {$s_track - 0.15}] \
    [tcl::mathfunc::min {*}$s_taps] [expr {$s_track + 0.15}]
layout::paint_rect m2 [expr {$drop_x - 0.15}] [expr {$drop_y - 0.15}] [expr {$drop_x + 0.15}] [expr {$s_track + 0.15}]
layout::square m1 $drop_x $drop_y 0.36
layout::via1_at $drop_x $drop_y

# decoupling capacitor on VBN at the east edge, bottom plate on VSS
set capacitor [dict get $devices XC1]
set plate [lindex [dict get [layout::capacitor_shapes [dict get $capacitor w] [dict get $capacitor l]] bottom] 2]
set cap_x [layout::snap [expr {$cell_east - 1.5 - $plate}]]
set cap_y [layout::snap [expr {$stack_bottom - 0.05 + $plate}]]
set plates [layout::place_capacitor XC1 [dict get $capacitor w] [dict get $capacitor l] $cap_x $cap_y]

# bottom plate down to the ring below on a via stack
lassign [dict get $plates bottom] bx0 by0 bx1 by1
foreach offset {-6 0 6} {
    set x [layout::snap [expr {$cap_x + $offset}]]
    layout::paint_rect m5 [expr {$x - 0.4}] [expr {$stack_bottom - 0.4}] [expr {$x + 0.4}] [expr {$by0 + 0.5}]
    foreach layer {m2 m3 m4} {
        layout::square $layer $x $stack_bottom 0.5
    }
    layout::square m1 $x $stack_bottom 0.4
    foreach via {via1 via2 via3 via4} {
        layout::square $via $x $stack_bottom 0.2
    }
}

# VBN on Metal4 from its spine to the east edge, and up to the top plate
set vbn_y [layout::snap $cap_y]
set vbn_spine [dict get $spines VBN]
layout::paint_rect m4 [expr {$vbn_spine - 0.3}] [expr {$vbn_y - 0.3}] $cell_east [expr {$vbn_y + 0.3}]
layout::square m3 $vbn_spine $vbn_y 0.5
layout::square via3 $vbn_spine $vbn_y 0.2
lassign [dict get $plates top] tx0 ty0 tx1 ty1
set island_x [layout::snap [expr {$bx0 - 2.5}]]
layout::paint_rect m6 [expr {$island_x - 0.82}] [expr {$vbn_y - 0.82}] [expr {$tx0 + 1.0}] [expr {$vbn_y + 0.82}]
layout::square m5 $island_x $vbn_y 1.2
layout::square via5 $island_x $vbn_y 0.62
layout::square via4 $island_x $vbn_y 0.2

# rails and pins on the floorplan's edges
layout::edge_strap VDD m1 0.000 $cell_east $cell_top north
layout::edge_strap VSS m1 0.000 $cell_east $cell_bottom south
layout::port_label VBN m4 [expr {$cell_east - 0.3}] $vbn_y
foreach net {x st s} {
    set spot [layout::label_spot [dict get $drawn rows] $spines $net]
    if {$spot ne ""} {layout::net_label $net {*}$spot}
}

layout::write_gds $env(CELL)
quit -noprompt
