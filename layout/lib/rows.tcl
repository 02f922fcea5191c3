namespace eval layout {
    variable finger_gap 0.5
    variable track_pitch 0.66
    variable track_width 0.3
    variable stub_width 0.26
    variable spine_pitch 0.7
    variable spine_width 0.3
    variable ring_diffusion 0.4
    variable well_gap 2.0
}

# Width of one finger, on the 10 nm grid so that the generator's half
# widths stay on Magic's 5 nm grid.
proc layout::finger_width {device} {
    set fingers [expr {[dict get $device ng] * [dict get $device m]}]
    set w [expr {[dict get $device w] / $fingers}]
    return [format %.2f [expr {round($w * 100.0) / 100.0}]]
}

proc layout::finger_length {device} {
    return [format %.2f [expr {round([dict get $device l] * 100.0) / 100.0}]]
}

proc layout::finger_slot {name device index} {
    return [dict create inst ${name}_$index model [dict get $device model] \
        w [finger_width $device] l [finger_length $device] \
        gate [dict get $device gate] drain [dict get $device drain] \
        source [dict get $device source]]
}

proc layout::dummy_slot {name like rail} {
    return [dict create inst $name model [dict get $like model] \
        w [dict get $like w] l [dict get $like l] \
        gate $rail drain $rail source $rail]
}

# fingers side by side
proc layout::plain_row {name kind rail devices names} {
    set slots {}
    foreach device_name $names {
        set device [dict get $devices $device_name]
        set count [expr {[dict get $device ng] * [dict get $device m]}]
        for {set i 0} {$i < $count} {incr i} {
            lappend slots [finger_slot $device_name $device $i]
        }
    }
    return [dict create name $name kind $kind rail $rail slots $slots]
}

# A B B A row with a dummy at each end
proc layout::matched_row {name kind rail devices first second} {
    set a [dict get $devices $first]
    set b [dict get $devices $second]
    set left_a [expr {[dict get $a ng] * [dict get $a m]}]
    set left_b [expr {[dict get $b ng] * [dict get $b m]}]
    set used_a 0
    set used_b 0
    set order {}
    set total [expr {$left_a + $left_b}]
    for {set position 0} {$position < $total} {incr position} {
        set want [expr {($position % 4 == 0 || $position % 4 == 3) ? "a" : "b"}]
        if {$want eq "a" && $left_a == 0} {set want b}
        if {$want eq "b" && $left_b == 0} {set want a}
        if {$want eq "a"} {
            lappend order [finger_slot $first $a $used_a]
            incr used_a
            incr left_a -1
        } else {
            lappend order [finger_slot $second $b $used_b]
            incr used_b
            incr left_b -1
        }
    }
    set slots [list [dummy_slot ${name}_dummy_west [lindex $order 0] $rail]]
    lappend slots {*}$order
    lappend slots [dummy_slot ${name}_dummy_east [lindex $order end] $rail]
    return [dict create name $name kind $kind rail $rail slots $slots]
}

# The centre device's fingers between two equal halves of the outer
# device's, with a dummy at each end.
proc layout::centroid_row {name kind rail devices centre outer} {
    set inner [dict get $devices $centre]
    set around [dict get $devices $outer]
    set inner_count [expr {[dict get $inner ng] * [dict get $inner m]}]
    set outer_count [expr {[dict get $around ng] * [dict get $around m]}]
    if {$outer_count % 2} {
        error "$outer has $outer_count fingers, which do not split evenly around $centre"
    }
    set order {}
    for {set i 0} {$i < $outer_count / 2} {incr i} {
        lappend order [finger_slot $outer $around $i]
    }
    for {set i 0} {$i < $inner_count} {incr i} {
        lappend order [finger_slot $centre $inner $i]
    }
    for {set i [expr {$outer_count / 2}]} {$i < $outer_count} {incr i} {
        lappend order [finger_slot $outer $around $i]
    }
    set slots [list [dummy_slot ${name}_dummy_west [lindex $order 0] $rail]]
    lappend slots {*}$order
    lappend slots [dummy_slot ${name}_dummy_east [lindex $order end] $rail]
    return [dict create name $name kind $kind rail $rail slots $slots]
}

# row plan, gate tops at y = 0
proc layout::plan_row {row} {
    variable finger_gap
    variable track_pitch

    set rail [dict get $row rail]
    set cursor 0.0
    set bottom 1e9
    set top -1e9
    set planned {}
    foreach slot [dict get $row slots] {
        set shape [finger_shapes [dict get $slot model] [dict get $slot w] [dict get $slot l]]
        lassign [dict get $shape active] ax0 ay0 ax1 ay1
        set gate_top [lindex [dict get $shape gate] 3]
        set x $cursor
        set y [snap [expr {$ay0 - $gate_top}]]
        dict set slot x $x
        dict set slot y $y
        set bottom [expr {min($bottom, $y)}]
        set top [expr {max($top, $y + $ay1 - $ay0)}]
        set cursor [snap [expr {$cursor + $ax1 - $ax0 + $finger_gap}]]
        lappend planned $slot
    }
    dict set row slots $planned
    dict set row width [snap [expr {$cursor - $finger_gap}]]

    set lower {}
    set upper {}
    foreach slot $planned {
        foreach terminal {drain source} {
            set net [dict get $slot $terminal]
            if {$net ne $rail && $net ni $lower} {lappend lower $net}
        }
        set net [dict get $slot gate]
        if {$net ne $rail && $net ni $upper} {lappend upper $net}
    }

    set tracks {}
    set index 0
    foreach net $lower {
        dict set tracks lower $net [snap [expr {$bottom - 0.45 - $index * $track_pitch}]]
        incr index
    }
    set inner_bottom [expr {$index > 0 ? $bottom - 0.45 - ($index - 1) * $track_pitch - 0.55 : $bottom - 0.6}]
    set index 0
    foreach net $upper {
        dict set tracks upper $net [snap [expr {$top + 0.45 + $index * $track_pitch}]]
        incr index
    }
    set inner_top [expr {$index > 0 ? $top + 0.45 + ($index - 1) * $track_pitch + 0.55 : $top + 0.6}]

    dict set row tracks $tracks
    dict set row inner_bottom [snap $inner_bottom]
    dict set row inner_top [snap $inner_top]
    return $row
}

# Rows of one kind share a ring side; NMOS and PMOS rows are kept a well
# gap apart. Centred rows share one ring width; rows aligned west keep
# their own, with every ring's west side at x = 0.
proc layout::stack_rows {rows {align centre}} {
    variable ring_diffusion
    variable well_gap
    variable finger_gap

    set half_ring [expr {$ring_diffusion / 2.0}]
    set widest 0
    foreach row $rows {
        set widest [expr {max($widest, [dict get $row width])}]
    }
    set ring_x0 [snap [expr {-$widest / 2.0 - 0.6 - $half_ring}]]
    set ring_x1 [snap [expr {$widest / 2.0 + 0.6 + $half_ring}]]

    set stacked {}
    set side 0.0
    set previous ""
    foreach row $rows {
        if {$previous ne "" && $previous ne [dict get $row kind]} {
            set side [snap [expr {$side + $well_gap}]]
        }
        set dy [snap [expr {$side + $half_ring - [dict get $row inner_bottom]}]]
        switch -- $align {
            centre {
                set dx [snap [expr {-[dict get $row width] / 2.0}]]
            }
            west {
                set ring_x0 0.000
                set dx [snap [expr {$half_ring + 0.6}]]
                set ring_x1 [snap [expr {$dx + [dict get $row width] + 0.6 + $half_ring}]]
            }
            default {error "align must be centre or west, not $align"}
        }
        set ring_top [snap [expr {[dict get $row inner_top] + $dy + $half_ring}]]
        dict set row dx $dx
        dict set row dy $dy
        set tracks [dict create]
        dict for {track_side nets} [dict get $row tracks] {
            dict for {net y} $nets {
                dict set tracks $track_side $net [snap [expr {$y + $dy}]]
            }
        }
        dict set row tracks $tracks
        dict set row ring [list $ring_x0 $side $ring_x1 $ring_top]
        lappend stacked $row
        set side $ring_top
        set previous [dict get $row kind]
    }
    return $stacked
}

# terminal positions in cell coordinates
proc layout::row_terminals {row} {
    set terminals {}
    foreach slot [dict get $row slots] {
        set shape [finger_shapes [dict get $slot model] [dict get $slot w] [dict get $slot l]]
        lassign [dict get $shape active] ax0 ay0
        set dx [expr {[dict get $row dx] + [dict get $slot x] - $ax0}]
        set dy [expr {[dict get $row dy] + [dict get $slot y] - $ay0}]
        foreach terminal {gate drain source} shape_key {poly_contact drain source} {
            lassign [shift_box [dict get $shape $shape_key] $dx $dy] x0 y0 x1 y1
            lappend terminals [dict create inst [dict get $slot inst] terminal $terminal \
                net [dict get $slot $terminal] \
                x [snap [expr {($x0 + $x1) / 2.0}]] y0 $y0 y1 $y1]
        }
    }
    return $terminals
}

proc layout::place_row {row} {
    foreach slot [dict get $row slots] {
        place_finger [dict get $slot inst] [dict get $slot model] \
            [dict get $slot w] [dict get $slot l] \
            [expr {[dict get $row dx] + [dict get $slot x]}] \
            [expr {[dict get $row dy] + [dict get $slot y]}]
    }
}

# Metal3 spine for each net with more than one track
proc layout::plan_spines {rows} {
    variable spine_pitch
    set count [dict create]
    set taps [dict create]
    foreach row $rows {
        foreach side {lower upper} {
            if {![dict exists $row tracks $side]} continue
            dict for {net y} [dict get $row tracks $side] {
                dict incr count $net
            }
        }
        foreach terminal [row_terminals $row] {
            set net [dict get $terminal net]
            if {$net eq [dict get $row rail]} continue
            dict lappend taps $net [dict get $terminal x]
        }
    }

    set wanted {}
    dict for {net tracks} $count {
        if {$tracks < 2} continue
        set xs [dict get $taps $net]
        set mean [expr {([tcl::mathop::+ {*}$xs]) / double([llength $xs])}]
        lappend wanted [list $net $mean]
    }
    set wanted [lsort -real -index 1 $wanted]

    # push apart, then centre on the wanted span
    set spines [dict create]
    set last -1e9
    set placed {}
    foreach item $wanted {
        lassign $item net x
        set x [expr {max($x, $last + $spine_pitch)}]
        lappend placed [list $net $x]
        set last $x
    }
    if {[llength $placed] > 0} {
        set first [lindex $placed 0 1]
        set shift [expr {-(($first + $last) / 2.0 - ([lindex $wanted 0 1] + [lindex $wanted end 1]) / 2.0)}]
        foreach item $placed {
            lassign $item net x
            dict set spines $net [snap [expr {$x + $shift}]]
        }
    }
    return $spines
}

# Rail stubs run straight into the ring; other stubs stop at their net's
# Metal2 track.
proc layout::route_row {row spines} {
    variable stub_width
    variable track_width

    set rail [dict get $row rail]
    lassign [dict get $row ring] - ring_bottom - ring_top
    set tracks [dict get $row tracks]
    set half [expr {$stub_width / 2.0}]
    set spans [dict create]
    set vias {}

    foreach terminal [row_terminals $row] {
        set net [dict get $terminal net]
        set x [dict get $terminal x]
        if {[dict get $terminal terminal] eq "gate"} {
            set start [dict get $terminal y0]
            if {$net eq $rail} {
                set end $ring_top
            } else {
                set y [dict get $tracks upper $net]
                set end [expr {$y + $track_width / 2.0}]
                lappend vias [list $x $y]
                dict lappend spans upper,$net $x
            }
        } else {
            set start [dict get $terminal y1]
            if {$net eq $rail} {
                set end $ring_bottom
            } else {
                set y [dict get $tracks lower $net]
                set end [expr {$y - $track_width / 2.0}]
                lappend vias [list $x $y]
                dict lappend spans lower,$net $x
            }
        }
        paint_rect m1 [expr {$x - $half}] $start [expr {$x + $half}] $end
    }

    foreach side {lower upper} {
        if {![dict exists $tracks $side]} continue
        dict for {net y} [dict get $tracks $side] {
            set xs [dict get $spans $side,$net]
            if {[dict exists $spines $net]} {lappend xs [dict get $spines $net]}
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            paint_rect m2 $x0 [expr {$y - $track_width / 2.0}] $x1 [expr {$y + $track_width / 2.0}]
        }
    }
    foreach via $vias {
        via1_at {*}$via
    }
}

proc layout::track_list {rows net} {
    set found {}
    foreach row $rows {
        foreach side {lower upper} {
            if {[dict exists $row tracks $side $net]} {
                lappend found [dict get $row tracks $side $net]
            }
        }
    }
    return $found
}

proc layout::draw_spines {rows spines} {
    variable spine_width
    set half [expr {$spine_width / 2.0}]
    dict for {net x} $spines {
        set ys [track_list $rows $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        paint_rect m3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
        foreach y $ys {
            via2_at $x $y
        }
    }
}

# label spot: spine middle, else first track
proc layout::label_spot {rows spines net} {
    if {[dict exists $spines $net]} {
        set ys [track_list $rows $net]
        set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
        return [list m3 [dict get $spines $net] [snap $y]]
    }
    foreach row $rows {
        foreach side {lower upper} {
            if {![dict exists $row tracks $side $net]} continue
            set y [dict get $row tracks $side $net]
            foreach terminal [row_terminals $row] {
                if {[dict get $terminal net] eq $net} {
                    return [list m2 [dict get $terminal x] $y]
                }
            }
        }
    }
    return {}
}

proc layout::ring_boxes {rows} {
    set boxes [dict create]
    foreach row $rows {
        dict set boxes [dict get $row name] [dict get $row ring]
    }
    return $boxes
}
