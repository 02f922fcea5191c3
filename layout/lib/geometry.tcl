namespace eval layout {
    variable grid 0.005
}

proc layout::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc layout::paint_rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

proc layout::square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Magic's via area is the cut plus 5 nm, so a 0.2 um square gives one
# 0.19 um cut; the metal around it comes from the wires it sits on.
proc layout::via1_at {x y} {
    square via1 $x $y 0.2
}

proc layout::via2_at {x y} {
    square via2 $x $y 0.2
}

proc layout::net_label {name layer x y {port 0}} {
    set half 0.1
    box values [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
        [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]
    label $name c $layer
    if {$port} {
        select clear
        select area label
        port make
        select clear
    }
}

proc layout::port_label {name layer x y} {
    net_label $name $layer $x $y 1
}

# Vias from Metal LOW up to Metal HIGH (1 to 5) at one point, with a pad on
# each metal they pass
proc layout::via_stack {low high x y} {
    for {set level $low} {$level <= $high} {incr level} {
        square m$level $x $y [expr {$level == 1 ? 0.4 : 0.5}]
        if {$level < $high} {square via$level $x $y 0.2}
    }
}
