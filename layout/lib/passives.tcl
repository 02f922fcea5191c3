namespace eval layout {
    # generator, Magic body layer and GDS marks of each resistor kind
    variable resistor_kinds [dict create \
        rppd [dict create generator sg13g2::rppd body pres marks rppd] \
        rhigh [dict create generator sg13g2::rhigh body xres marks rhigh]]
    variable resistor_gap 0.48
    variable resistor_shapes [dict create]
    variable capacitor_shapes [dict create]
    variable capacitor_gap 1.64
    # the generator clips a larger side with only a warning
    variable capacitor_side_limit 30.0
    variable marks {}
    variable marks_script [file join [file dirname [file dirname [file normalize [info script]]]] marks.py]
}

# Bar contacts break CntB.h1, so resistors get square ones.
proc layout::resistor_parameters {w l} {
    return [list w $w l $l m 1 nx 1 snake 0 dummy 0 guard 0 bar 0 vias 0 doports 0]
}

proc layout::capacitor_parameters {w l} {
    return [list w $w l $l nx 1 ny 1 dummy 0 doports 0]
}

proc layout::resistor_kind {kind} {
    variable resistor_kinds
    if {![dict exists $resistor_kinds $kind]} {
        error "$kind: no such resistor kind, the library draws [join [dict keys $resistor_kinds] {, }]"
    }
    return [dict get $resistor_kinds $kind]
}

# The kit draws a resistor upright. Turned clockwise about its lower left
# corner, a point (u, v) above that corner lands at (v, width - u).
proc layout::turn_clockwise {rect width} {
    lassign $rect u0 v0 u1 v1
    return [list [snap $v0] [snap [expr {$width - $u1}]] [snap $v1] [snap [expr {$width - $u0}]]]
}

# unit geometry, lying west to east with its lower left at the origin
proc layout::resistor_shapes {kind w l} {
    variable resistor_shapes
    variable top
    set key [list $kind $w $l]
    if {[dict exists $resistor_shapes $key]} {
        return [dict get $resistor_shapes $key]
    }

    set entry [resistor_kind $kind]
    set cell [magic::gencell_makecell [dict get $entry generator] {*}[resistor_parameters $w $l]]
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2.0}]
    set width [expr {$x1 - $x0}]
    set upright [dict create \
        body [layer_bbox [dict get $entry body] $x0 $y0 $x1 $y1] \
        south [layer_bbox m1 $x0 $y0 $x1 $middle] \
        north [layer_bbox m1 $x0 $middle $x1 $y1]]
    load $top

    # Magic selects a speck where a layer is missing, so the body must span l
    lassign [dict get $upright body] - v0 - v1
    if {abs($v1 - $v0 - $l) > 0.01} {
        error "$kind of $w by $l um: the generator's [dict get $entry body] body spans [snap [expr {$v1 - $v0}]] um"
    }

    set result [dict create cell $cell kind $kind \
        size [list [snap [expr {$y1 - $y0}]] [snap $width]]]
    dict set result strip [list 0.000 0.000 {*}[dict get $result size]]
    foreach {name part} {body body west south east north} {
        lassign [dict get $upright $part] u0 v0 u1 v1
        dict set result $name [turn_clockwise \
            [list [expr {$u0 - $x0}] [expr {$v0 - $y0}] [expr {$u1 - $x0}] [expr {$v1 - $y0}]] $width]
    }
    dict set resistor_shapes $key $result
    return $result
}

# A unit lying west to east with its lower left at (x, y). Its whole strip
# is kept for the GDS layers that Magic leaves out.
proc layout::place_resistor {name kind w l x y} {
    variable marks
    set shape [resistor_shapes $kind $w $l]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell [dict get [resistor_kind $kind] generator] $name {*}[resistor_parameters $w $l]
    select clear
    select cell $name
    clockwise 90
    select clear
    lappend marks [list [dict get [resistor_kind $kind] marks] \
        {*}[shift_box [dict get $shape strip] $x $y]]
    return $shape
}

# the listed resistors as {name device} pairs, all of one kind
proc layout::kind_units {kind devices names} {
    set units {}
    foreach device_name $names {
        set device [dict get $devices $device_name]
        if {[dict get $device model] ne $kind} {
            error "$device_name is a [dict get $device model], not a $kind"
        }
        lappend units [list $device_name $device]
    }
    return $units
}

# the net each pair of neighbours in a chain shares, other than the rail
proc layout::shared_nets {units rail} {
    set shared {}
    for {set i 0} {$i < [llength $units] - 1} {incr i} {
        set here [dict get [lindex $units $i 1] nets]
        set next [dict get [lindex $units $i+1 1] nets]
        set common {}
        foreach net $here {
            if {$net in $next && $net ne $rail} {lappend common $net}
        }
        if {[llength $common] != 1} {
            error "[lindex $units $i 0] and [lindex $units $i+1 0] share no single net to join"
        }
        lappend shared [lindex $common 0]
    }
    return $shared
}

# Resistors in series, listed in chain order, as a serpentine of lying
# units stacked from the bottom up with a dummy on the rail at each end.
# The first unit's free end lies on side start, and the joins alternate.
proc layout::resistor_chain {name kind rail devices names start} {
    if {$start ni {west east}} {error "start must be west or east, not $start"}
    if {[llength $names] == 0} {error "$name: no resistors listed"}

    set units [kind_units $kind $devices $names]

    # the joins line up only on units of one length
    lassign [lindex $units 0] first_name first_device
    foreach unit $units {
        lassign $unit device_name device
        if {[dict get $device l] != [dict get $first_device l]} {
            error "$device_name is [dict get $device l] um long and $first_name [dict get $first_device l] um, and a serpentine needs units of one length"
        }
    }

    set shared [shared_nets $units $rail]

    set first [lindex $units 0 1]
    set slots [list [dict create inst ${name}_dummy_south kind $kind \
        w [dict get $first w] l [dict get $first l] west $rail east $rail]]
    lappend slots {*}[chain_slots $kind $units $shared $start]
    set last [lindex $units end 1]
    lappend slots [dict create inst ${name}_dummy_north kind $kind \
        w [dict get $last w] l [dict get $last l] west $rail east $rail]

    lassign [stack_slots $kind $slots] placed size
    return [dict create name $name kind $kind rail $rail slots $placed size $size]
}

# A slot for each unit in chain order, with its nets on the west and east.
# The first unit's free end lies on side start, and the joins alternate.
proc layout::chain_slots {kind units shared start} {
    set other [dict create west east east west]
    set slots {}
    set below_side $start
    for {set i 0} {$i < [llength $units]} {incr i} {
        lassign [lindex $units $i] device_name device
        lassign [dict get $device nets] a b
        if {$a eq $b} {error "$device_name has both ends on $a"}

        # the first unit's free end is the net it does not share onwards
        if {$i > 0} {
            set below_net [lindex $shared $i-1]
        } elseif {[llength $shared] > 0 && $a eq [lindex $shared 0]} {
            set below_net $b
        } else {
            set below_net $a
        }
        set up_net [expr {$below_net eq $a ? $b : $a}]

        set up_side [dict get $other $below_side]
        set slot [dict create inst $device_name kind $kind \
            w [dict get $device w] l [dict get $device l]]
        dict set slot $below_side $below_net
        dict set slot $up_side $up_net
        lappend slots $slot
        set below_side $up_side
    }
    return $slots
}

# Slots stacked bottom up at the units' own width plus the gap; returns
# the placed slots and the stack's size.
proc layout::stack_slots {kind slots} {
    variable resistor_gap
    set y 0.0
    set placed {}
    set length 0.0
    foreach slot $slots {
        set shape [resistor_shapes $kind [dict get $slot w] [dict get $slot l]]
        lassign [dict get $shape size] unit_length unit_width
        dict set slot x 0.000
        dict set slot y [snap $y]
        set length [expr {max($length, $unit_length)}]
        set y [expr {$y + $unit_width + $resistor_gap}]
        lappend placed $slot
    }
    return [list $placed [list [snap $length] [snap [expr {$y - $resistor_gap}]]]]
}

# the heads of each side, bottom up, as {net x0 y0 x1 y1}
proc layout::chain_heads {chain dx dy} {
    set heads [dict create west {} east {}]
    foreach slot [dict get $chain slots] {
        set shape [resistor_shapes [dict get $slot kind] [dict get $slot w] [dict get $slot l]]
        foreach side {west east} {
            set rect [shift_box [dict get $shape $side] \
                [expr {$dx + [dict get $slot x]}] [expr {$dy + [dict get $slot y]}]]
            dict lappend heads $side [list [dict get $slot $side] {*}$rect]
        }
    }
    return $heads
}

# every unit of a chain or stack at (dx, dy); returns the heads
proc layout::place_slots {chain dx dy} {
    foreach slot [dict get $chain slots] {
        place_resistor [dict get $slot inst] [dict get $slot kind] \
            [dict get $slot w] [dict get $slot l] \
            [expr {$dx + [dict get $slot x]}] [expr {$dy + [dict get $slot y]}]
    }
    return [chain_heads $chain $dx $dy]
}

# Draws the units at (dx, dy) and joins neighbouring heads of one net on
# Metal1. Returns the heads.
proc layout::draw_chain {chain dx dy} {
    set heads [place_slots $chain $dx $dy]
    dict for {side list} $heads {
        for {set i 0} {$i < [llength $list] - 1} {incr i} {
            lassign [lindex $list $i] net x0 y0 x1 y1
            lassign [lindex $list $i+1] next - - - next_y1
            if {$net eq $next} {
                paint_rect m1 $x0 $y0 $x1 $next_y1
            }
        }
    }
    return $heads
}

# capacitor geometry with its centre at the origin
proc layout::capacitor_shapes {w l} {
    variable capacitor_shapes
    variable top
    set key [list $w $l]
    if {[dict exists $capacitor_shapes $key]} {
        return [dict get $capacitor_shapes $key]
    }
    variable capacitor_side_limit
    if {max($w, $l) > $capacitor_side_limit} {
        error "cap_cmim of $w by $l um: the kit's Magic generator draws at most $capacitor_side_limit um a side, so draw equal units in parallel"
    }
    set cell [magic::gencell_makecell sg13g2::cap_cmim {*}[capacitor_parameters $w $l]]
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    set result [dict create cell $cell \
        bbox [list $x0 $y0 $x1 $y1] \
        bottom [layer_bbox m5 $x0 $y0 $x1 $y1] \
        top [layer_bbox mimcc $x0 $y0 $x1 $y1]]
    load $top
    dict set capacitor_shapes $key $result
    return $result
}

# a cap_cmim centred at (x, y); returns its plates in cell coordinates
proc layout::place_capacitor {name w l x y} {
    set shape [capacitor_shapes $w $l]
    lassign [dict get $shape bbox] x0 y0
    set left [snap [expr {$x + $x0}]]
    set bottom [snap [expr {$y + $y0}]]
    box values $left $bottom $left $bottom
    magic::gencell sg13g2::cap_cmim $name {*}[capacitor_parameters $w $l]
    set plates [dict create]
    foreach key {bbox bottom top} {
        dict set plates $key [lmap value [shift_box [dict get $shape $key] $x $y] {snap $value}]
    }
    return $plates
}

# Equal units in columns and rows from the lower left (x, y). The top
# plates keep TopMetal1's 1.64 um spacing and are joined by a strap
# across each gap, and the bottom plates are filled into one Metal5 plate.
# Returns the plates of every unit and the whole bottom plate.
proc layout::capacitor_array {name w l columns rows x y} {
    variable capacitor_gap
    if {$columns < 1 || $rows < 1} {error "$name: $columns by $rows units"}
    set shape [capacitor_shapes $w $l]
    lassign [dict get $shape top] tx0 ty0 tx1 ty1
    lassign [dict get $shape bottom] bx0 by0 bx1 by1
    set pitch_x [snap [expr {$tx1 - $tx0 + $capacitor_gap}]]
    set pitch_y [snap [expr {$ty1 - $ty0 + $capacitor_gap}]]

    # centres, west to east and bottom up
    set units {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set cx [snap [expr {$x - $bx0 + $column * $pitch_x}]]
            set cy [snap [expr {$y - $by0 + $row * $pitch_y}]]
            lappend units [place_capacitor ${name}_${column}_$row $w $l $cx $cy]
        }
    }

    set first [lindex $units 0]
    set last [lindex $units end]
    set plate [concat [lrange [dict get $first bottom] 0 1] [lrange [dict get $last bottom] 2 3]]
    paint_rect m5 {*}$plate

    # straps between neighbouring top plates
    set half [expr {$capacitor_gap / 2.0}]
    for {set index 0} {$index < [llength $units]} {incr index} {
        set unit [lindex $units $index]
        set column [expr {$index % $columns}]
        set row [expr {$index / $columns}]
        lassign [dict get $unit top] ux0 uy0 ux1 uy1
        set mx [expr {($ux0 + $ux1) / 2.0}]
        set my [expr {($uy0 + $uy1) / 2.0}]
        if {$column < $columns - 1} {
            paint_rect m6 $ux1 [expr {$my - $half}] [expr {$ux1 + $capacitor_gap}] [expr {$my + $half}]
        }
        if {$row < $rows - 1} {
            paint_rect m6 [expr {$mx - $half}] $uy1 [expr {$mx + $half}] [expr {$uy1 + $capacitor_gap}]
        }
    }
    return [dict create units $units bottom $plate]
}

# The resistor strips as lines of KIND X0 Y0 X1 Y1, for marks.py.
proc layout::write_marks {path} {
    variable marks
    set channel [open $path w]
    foreach mark $marks {
        lassign $mark kind x0 y0 x1 y1
        puts $channel [format "%s %.3f %.3f %.3f %.3f" $kind $x0 $y0 $x1 $y1]
    }
    close $channel
}
