namespace eval layout {}

proc layout::open_cell {name} {
    variable top $name
    file delete -force $name.gds
    drc off
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc layout::draw_rows {rows} {
    foreach row $rows {
        place_row $row
    }
    set spines [plan_spines $rows]
    foreach row $rows {
        route_row $row $spines
    }
    draw_spines $rows $spines
    return $spines
}

proc layout::warn {text} {
    puts stderr "warning: $text"
}

# A port without metal stops the cell; an internal net only loses its label.
proc layout::label_nets {rows spines ports internal} {
    foreach net [concat $ports $internal] {
        set spot [label_spot $rows $spines $net]
        if {$spot eq ""} {
            if {$net in $ports} {error "no metal to label port $net on"}
            warn "no metal to label $net on"
            continue
        }
        lassign $spot layer x y
        net_label $net $layer $x $y [expr {$net in $ports}]
    }
}

# A rail strap 1 um wide along a ring side at y, growing outwards, with
# its port label in the middle.
proc layout::edge_strap {net layer x0 x1 y side} {
    switch -- $side {
        north {set y0 [expr {$y - 0.15}]; set y1 [expr {$y + 0.85}]}
        south {set y0 [expr {$y - 0.85}]; set y1 [expr {$y + 0.15}]}
        default {error "a strap runs along the north or south side, not $side"}
    }
    paint_rect $layer $x0 $y0 $x1 $y1
    port_label $net $layer [snap [expr {($x0 + $x1) / 2.0}]] [snap [expr {($y0 + $y1) / 2.0}]]
}

# rail label, west side of the ring
proc layout::rail_label {net ring} {
    lassign $ring x0 y0 x1 y1
    port_label $net m1 $x0 [snap [expr {($y0 + $y1) / 2.0}]]
}

proc layout::write_gds {name} {
    load $name
    select top cell
    lassign [box values] x0 y0 x1 y1
    puts "$name: [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
    gds write $name
    add_marks $name
}

# Magic leaves some resistor layers out of the GDS, so KLayout adds them.
proc layout::add_marks {name} {
    variable marks
    variable marks_script
    if {[llength $marks] == 0} return
    write_marks $name.marks

    # a GDS without its marks must not look finished
    if {[catch {exec klayout -b -r $marks_script -rd gds=$name.gds -rd marks=$name.marks >@ stdout 2>@ stderr} message]} {
        file delete $name.gds
        error "marks.py failed on $name.gds: $message"
    }
}

proc layout::start {cell netlist} {
    open_cell $cell
    return [read_subckt $netlist $cell]
}

# Places and routes the rows and draws one tap ring for each ring entry
# (row name and tap kind). Returns the stacked rows, the Metal3 spines,
# the ring boxes and the first row of each rail.
proc layout::draw_stack {rows ring_taps {align centre}} {
    set rows [stack_rows [lmap row $rows {plan_row $row}] $align]
    set spines [draw_rows $rows]
    set rings [ring_boxes $rows]

    set rails {}
    foreach {row tap} $ring_taps {
        tap_ring $tap [dict get $rings $row]
        set rail [expr {$tap eq "ptap" ? "VSS" : "VDD"}]
        if {![dict exists $rails $rail]} {dict set rails $rail $row}
    }
    return [dict create rows $rows spines $spines rings $rings rails $rails]
}

# a comparator's stack with its pins labelled
proc layout::draw_cell {rows ring_taps internal} {
    set drawn [draw_stack $rows $ring_taps]
    label_nets [dict get $drawn rows] [dict get $drawn spines] {INP INN OUT VBN} $internal
    dict for {rail row} [dict get $drawn rails] {
        rail_label $rail [dict get $drawn rings $row]
    }
    return [dict remove $drawn rails]
}
