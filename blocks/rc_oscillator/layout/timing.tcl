package require layout

set devices [layout::start $env(CELL) $env(NETLIST)]

# Pins on the north edge, at the places of the block's floorplan: VL under
# comparator_l, RAMP at the comparators' boundary, VH under comparator_h.
# DRV leaves R_T's driven end, under logic.
set pin_x [dict create VL 108.0 RAMP 131.5 VH 142.0]
set clearance 0.7
set half_ring [expr {$layout::ring_diffusion / 2.0}]
set inset [expr {$half_ring + $clearance + 0.3}]

# divider, three segments interleaved h m l l m h so that they share a centroid
set segments [list \
    [list h [layout::series_chain $devices VDD VH] west] \
    [list m [lreverse [layout::series_chain $devices VH VL]] west] \
    [list l [layout::series_chain $devices VL VSS] west]]
set per_segment [llength [lindex $segments 0 1]]
if {$per_segment % 2} {error "the divider's segments hold $per_segment units each, and the pattern takes an even count"}
set divider [layout::interleaved_stack divider rppd VSS $devices $segments \
    [concat {*}[lrepeat [expr {$per_segment / 2}] {h m l l m h}]]]
lassign [dict get $divider size] divider_length divider_height
set tracks [dict get $divider tracks]

# VL and VH climb on Metal3 outside the west tracks
set unit_x 3.5
set unit_y $inset
set vl_x [layout::track_x $divider west [expr {[dict get $tracks west] + 1}] $unit_x]
set vh_x [layout::track_x $divider west [dict get $tracks west] $unit_x]
if {$vl_x < 0.9} {error "the divider's [dict get $tracks west] west tracks leave no room for VL and VH"}
set heads [layout::draw_interleaved $divider $unit_x $unit_y]
set east_edge [layout::track_x $divider east [dict get $tracks east] $unit_x]
set divider_ring [list 0.000 0.000 [layout::snap [expr {$east_edge + 1.2}]] \
    [layout::snap [expr {$unit_y + $divider_height + $clearance + 0.3}]]]
layout::tap_ring ptap $divider_ring
lassign $divider_ring - - divider_east ring_top

# north lines: VH below VL, so that VL, which stops first, rises to its pin freely
set vh_y [layout::snap [expr {$ring_top + 1.2}]]
set vl_y [layout::snap [expr {$vh_y + 1.0}]]
set north [layout::snap [expr {$vl_y + 0.8}]]

# a head found by its net, the first or a later one up the stack
proc head {heads side net {which 0}} {
    set found [lsearch -all -inline -index 0 [dict get $heads $side] $net]
    if {[llength $found] <= $which} {error "no $side head on $net"}
    return [lrange [lindex $found $which] 1 end]
}
proc middle {rect} {
    lassign $rect x0 y0 x1 y1
    list [layout::snap [expr {($x0 + $x1) / 2.0}]] [layout::snap [expr {($y0 + $y1) / 2.0}]]
}

# Metal1 from a west head out to x
proc west_stub {rect x} {
    lassign $rect x0 y0 x1 y1
    lassign [middle $rect] - y
    layout::paint_rect m1 [expr {$x - 0.2}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    return $y
}

# rail ends: dummies on both sides, the VSS end of the lower segment
foreach side {west east} ring_x [list 0.000 $divider_east] {
    foreach entry [dict get $heads $side] {
        lassign $entry net x0 y0 x1 y1
        if {$net ne "VSS"} continue
        lassign [middle [list $x0 $y0 $x1 $y1]] - y
        layout::paint_rect m1 $ring_x [expr {$y - 0.15}] [expr {$side eq "west" ? $x1 : $x0}] [expr {$y + 0.15}]
    }
}

# A tap's two neighbouring heads joined, then from one of them up the west
# side on Metal3, east along its line and up to its pin
proc tap {heads net which column line} {
    global pin_x north
    set found [lsearch -all -inline -index 0 [dict get $heads west] $net]
    lassign [lindex $found 0] - x0 y0 x1 -
    lassign [lindex $found 1] - - - - y1
    layout::paint_rect m1 $x0 $y0 $x1 $y1
    set y [west_stub [lrange [lindex $found $which] 1 end] $column]
    layout::via_stack 1 3 $column $y
    set pin [dict get $pin_x $net]
    layout::paint_rect m3 [expr {$column - 0.15}] $y [expr {$column + 0.15}] [expr {$line + 0.15}]
    layout::paint_rect m3 [expr {$column - 0.15}] [expr {$line - 0.15}] [expr {$pin + 0.15}] [expr {$line + 0.15}]
    layout::paint_rect m3 [expr {$pin - 0.15}] [expr {$line - 0.15}] [expr {$pin + 0.15}] $north
}
tap $heads VL 0 $vl_x $vl_y
tap $heads VH 1 $vh_x $vh_y

# VDD from the west edge on Metal2, on to the decoupling capacitor's plate
set vdd_y [west_stub [head $heads west VDD] [expr {$unit_x - 0.6}]]
layout::via1_at [expr {$unit_x - 0.6}] $vdd_y

# decoupling capacitors over the divider, each across its own segment
set capacitor_y [layout::snap [expr {$unit_y + $divider_height / 2.0}]]
set spacing [expr {$divider_length / 3.0}]

# a plate's connection on Metal4 from a point beside the capacitor to a line
proc drop {x from to net} {
    global vh_y vl_y vdd_y
    switch -- $net {
        VH {set y $vh_y; set low 3}
        VL {set y $vl_y; set low 3}
        VDD {set y $vdd_y; set low 2}
        VSS {set y 0.000; set low 1}
    }
    layout::paint_rect m4 [expr {$x - 0.3}] [expr {min($from, $y) - 0.25}] [expr {$x + 0.3}] [expr {max($from, $y) + 0.25}]
    layout::via_stack $low 4 $x $y
}

# Metal5 tab off the bottom plate, or a TopMetal1 strap off the top plate to
# an island, on the north or south side, ending at via4 at (x, y)
proc bottom_tab {plates x side} {
    lassign [dict get $plates bottom] bx0 by0 bx1 by1
    set y [layout::snap [expr {$side eq "north" ? $by1 + 1.9 : $by0 - 1.9}]]
    layout::paint_rect m5 [expr {$x - 0.6}] [expr {$side eq "north" ? $by1 - 0.5 : $y - 0.6}] \
        [expr {$x + 0.6}] [expr {$side eq "north" ? $y + 0.6 : $by0 + 0.5}]
    layout::square via4 $x $y 0.2
    return $y
}
proc top_island {plates x side} {
    lassign [dict get $plates bottom] bx0 by0 bx1 by1
    lassign [dict get $plates top] tx0 ty0 tx1 ty1
    set y [layout::snap [expr {$side eq "north" ? $by1 + 1.9 : $by0 - 1.9}]]
    layout::paint_rect m6 [expr {$x - 0.82}] [expr {$side eq "north" ? $ty1 - 1.0 : $y - 0.82}] \
        [expr {$x + 0.82}] [expr {$side eq "north" ? $y + 0.82 : $ty0 + 1.0}]
    layout::square m5 $x $y 1.2
    layout::square via5 $x $y 0.62
    layout::square via4 $x $y 0.2
    return $y
}

# XC2 VDD over VH, XC3 VH over VL, XC4 VL over VSS; the top plate is named first
set offset 6.0
foreach name {XC2 XC3 XC4} index {0 1 2} {
    set capacitor [dict get $devices $name]
    lassign [dict get $capacitor nets] top_net bottom_net
    set x [layout::snap [expr {$unit_x + $spacing * ($index + 0.5)}]]
    set plates [layout::place_capacitor $name [dict get $capacitor w] [dict get $capacitor l] $x $capacitor_y]
    set top_side [expr {$top_net eq "VDD" ? "south" : "north"}]
    set bottom_side [expr {$bottom_net eq "VSS" ? "south" : "north"}]
    set top_x [layout::snap [expr {$x - $offset}]]
    set bottom_x [layout::snap [expr {$x + $offset}]]
    drop $top_x [top_island $plates $top_x $top_side] $top_x $top_net
    drop $bottom_x [bottom_tab $plates $bottom_x $bottom_side] $bottom_x $bottom_net
}

# VDD on Metal2 from the west edge to the top plate's drop
layout::paint_rect m2 [expr {-$half_ring}] [expr {$vdd_y - 0.15}] \
    [expr {$unit_x + $spacing * 0.5 - $offset + 0.25}] [expr {$vdd_y + 0.15}]

# C_T between the divider and R_T: its equal units from RAMP to VSS as a
# square array, the bottom plate on VSS
set ct_units [dict keys [dict filter $devices script {name device} {
    expr {[dict get $device model] eq "cap_cmim" && [dict get $device nets] eq {RAMP VSS}}
}]]
set ct [dict get $devices [lindex $ct_units 0]]
foreach name $ct_units {
    foreach key {w l} {
        if {[dict get $devices $name $key] != [dict get $ct $key]} {error "$name differs from [lindex $ct_units 0] in $key"}
    }
}
set columns [expr {int(ceil(sqrt([llength $ct_units])))}]
set rows [expr {[llength $ct_units] / $columns}]
if {$columns * $rows != [llength $ct_units]} {error "[llength $ct_units] units of C_T make no full array"}
set ct_shape [layout::capacitor_shapes [dict get $ct w] [dict get $ct l]]
lassign [dict get $ct_shape top] - ty0 - ty1
lassign [dict get $ct_shape bottom] - by0 - by1
set ct_height [expr {($rows - 1) * ($ty1 - $ty0 + $layout::capacitor_gap) + $by1 - $by0}]
set ct_array [layout::capacitor_array ct [dict get $ct w] [dict get $ct l] $columns $rows \
    [layout::snap [expr {$divider_east + $half_ring + 2.4}]] [layout::snap [expr {$capacitor_y - $ct_height / 2.0}]]]
lassign [dict get $ct_array bottom] ct_x0 ct_y0 ct_x1 ct_y1
set ct_x [layout::snap [expr {($ct_x0 + $ct_x1) / 2.0}]]
foreach shift {-12 0 12} {
    set x [layout::snap [expr {$ct_x + $shift}]]
    layout::paint_rect m5 [expr {$x - 0.6}] -0.600 [expr {$x + 0.6}] [expr {$ct_y0 + 0.5}]
    layout::via_stack 1 4 $x -0.350
    layout::square via4 $x -0.350 0.2
}

# the north west unit and the north east unit carry RAMP's two connections
set units [dict get $ct_array units]
set north_west [dict create bottom [dict get $ct_array bottom] top [dict get [lindex $units end-[expr {$columns - 1}]] top]]
set north_east [lindex $units end]

# RAMP: the top plate up to its pin on Metal4
set ramp_x [dict get $pin_x RAMP]
set island_y [top_island $north_west $ramp_x north]
layout::paint_rect m4 [expr {$ramp_x - 0.3}] [expr {$island_y - 0.25}] [expr {$ramp_x + 0.3}] $north

# R_T: rhigh units beside the rppd units, the driven end at the top west
set rt_names [layout::series_chain $devices DRV RAMP]
set rppd_names [lmap name $rt_names {expr {[dict get $devices $name model] eq "rppd" ? $name : [continue]}}]
set rhigh_names [lmap name $rt_names {expr {[dict get $devices $name model] eq "rhigh" ? $name : [continue]}}]
set rppd_chain [layout::resistor_chain rt_rppd rppd VSS $devices [lreverse $rppd_names] west]
set rhigh_chain [layout::resistor_chain rt_rhigh rhigh VSS $devices $rhigh_names west]
lassign [dict get $rppd_chain size] rppd_length rppd_height
lassign [dict get $rhigh_chain size] rhigh_length rhigh_height

set ramp_island_x [layout::snap [expr {$ct_x1 + 1.9}]]
set rt_ring_x0 [layout::snap [expr {$ramp_island_x + 2.0}]]
set rhigh_x [layout::snap [expr {$rt_ring_x0 + $inset + 0.6}]]
set rppd_x [layout::snap [expr {$rhigh_x + $rhigh_length + 2.4}]]
set rt_y [layout::snap [expr {$ring_top - $clearance - 0.3 - $rppd_height}]]
set rt_ring [list $rt_ring_x0 [layout::snap [expr {$rt_y - $inset}]] \
    [layout::snap [expr {$rppd_x + $rppd_length + $inset}]] $ring_top]
layout::tap_ring ptap $rt_ring
lassign $rt_ring - rt_ring_y0 cell_east
set rppd_heads [layout::draw_chain $rppd_chain $rppd_x $rt_y]
set rhigh_heads [layout::draw_chain $rhigh_chain $rhigh_x $rt_y]

# dummies to the ring: rppd on both sides, rhigh west to the ring and east along the rppd dummy
foreach entry [dict get $rppd_heads east] {
    lassign $entry net x0 y0 x1 y1
    if {$net ne "VSS"} continue
    lassign [middle [list $x0 $y0 $x1 $y1]] - y
    layout::paint_rect m1 $x0 [expr {$y - 0.15}] $cell_east [expr {$y + 0.15}]
}
foreach entry [dict get $rhigh_heads west] {
    lassign $entry net x0 y0 x1 y1
    if {$net ne "VSS"} continue
    lassign [middle [list $x0 $y0 $x1 $y1]] - y
    layout::paint_rect m1 $rt_ring_x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}
set rppd_dummies [lsearch -all -inline -index 0 [dict get $rppd_heads west] VSS]
lassign [lindex $rppd_dummies end] - x0 y0 x1 y1
lassign [middle [list $x0 $y0 $x1 $y1]] - y
layout::paint_rect m1 $rt_ring_x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
lassign [lindex $rppd_dummies 0] - x0 y0 x1 y1
lassign [lindex [lsearch -all -inline -index 0 [dict get $rhigh_heads east] VSS] 0] - hx0 hy0 hx1 hy1
lassign [middle [list $x0 $y0 $x1 $y1]] - y
layout::paint_rect m1 $hx0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
layout::paint_rect m1 $hx0 $rt_ring_y0 $hx1 [expr {$y + 0.15}]
lassign [lindex [lsearch -all -inline -index 0 [dict get $rhigh_heads east] VSS] end] - hx0 hy0 hx1 hy1
layout::paint_rect m1 $hx0 $hy0 $hx1 $ring_top

# the rppd part's free end to the rhigh part's on Metal2
set rhigh_nets [dict get $devices [lindex $rhigh_names 0] nets]
set t8 [lmap net [dict get $devices [lindex $rppd_names end] nets] {expr {$net in $rhigh_nets ? $net : [continue]}}]
set rppd_free [head $rppd_heads west $t8]
set rhigh_free [head $rhigh_heads west $t8]
set join_x0 [layout::snap [expr {$rhigh_x - 0.6}]]
set join_x1 [layout::snap [expr {$rppd_x - 0.6}]]
set y [west_stub $rhigh_free $join_x0]
west_stub $rppd_free $join_x1
layout::via1_at $join_x0 $y
layout::via1_at $join_x1 $y
layout::paint_rect m2 [expr {$join_x0 - 0.15}] [expr {$y - 0.15}] [expr {$join_x1 + 0.15}] [expr {$y + 0.15}]
layout::net_label $t8 m2 [layout::snap [expr {($join_x0 + $join_x1) / 2.0}]] $y

# DRV from the top rppd unit straight up to its pin on Metal2
set y [west_stub [head $rppd_heads west DRV] $join_x1]
layout::via1_at $join_x1 $y
layout::paint_rect m2 [expr {$join_x1 - 0.15}] [expr {$y - 0.15}] [expr {$join_x1 + 0.15}] $north

# RAMP from the last rhigh unit west to C_T's top plate
set y [west_stub [head $rhigh_heads west RAMP] $join_x0]
layout::via1_at $join_x0 $y
set strap_y [layout::snap $y]
lassign [dict get $north_east top] tx0 ty0 tx1 ty1
layout::paint_rect m6 [expr {$tx1 - 1.0}] [expr {$strap_y - 0.82}] [expr {$ramp_island_x + 0.82}] [expr {$strap_y + 0.82}]
layout::square m5 $ramp_island_x $strap_y 1.2
layout::square via5 $ramp_island_x $strap_y 0.62
layout::via_stack 2 4 $ramp_island_x $strap_y
layout::square via4 $ramp_island_x $strap_y 0.2
layout::paint_rect m2 [expr {$ramp_island_x - 0.15}] [expr {$strap_y - 0.15}] [expr {$join_x0 + 0.15}] [expr {$strap_y + 0.15}]

# R_T's ring down to the VSS strap
layout::paint_rect m1 [expr {$cell_east - 3.0}] 0.000 [expr {$cell_east - 2.0}] $rt_ring_y0

# rails and pins
layout::edge_strap VSS m1 0.000 $cell_east 0.000 south
layout::port_label VDD m2 [expr {-$half_ring + 0.1}] $vdd_y
layout::port_label VL m3 [dict get $pin_x VL] [expr {$north - 0.1}]
layout::port_label VH m3 [dict get $pin_x VH] [expr {$north - 0.1}]
layout::port_label RAMP m4 $ramp_x [expr {$north - 0.1}]
layout::port_label DRV m2 $join_x1 [expr {$north - 0.1}]

layout::write_gds $env(CELL)
quit -noprompt
