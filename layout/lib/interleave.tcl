namespace eval layout {
    # Metal2 tracks beside an interleaved stack, from the heads outwards
    variable track_offset 0.6
    variable track_pitch 0.66
}

# Several chains of one resistor kind in one stack of lying units, placed
# bottom up in the order of pattern, with a dummy on the rail at each end.
# Each entry of chains is {letter names start}: the letter the pattern uses,
# the units in chain order, and the side of the first unit's free end. Along
# a chain the joins alternate sides, so neighbours in the chain that are not
# neighbours in the stack are joined by a Metal2 track on that side.
proc layout::interleaved_stack {name kind rail devices chains pattern} {
    if {[llength $chains] == 0} {error "$name: no chains listed"}
    set other [dict create west east east west]

    # units of each chain with their nets on each side
    set queues [dict create]
    set joins {}
    set length {}
    set first_name {}
    foreach chain $chains {
        lassign $chain letter names start
        if {$start ni {west east}} {error "$name: chain $letter starts on $start, not west or east"}
        if {[dict exists $queues $letter]} {error "$name: two chains are lettered $letter"}
        if {[llength $names] == 0} {error "$name: chain $letter lists no resistors"}
        set places [llength [lsearch -all -exact $pattern $letter]]
        if {$places != [llength $names]} {
            error "$name: chain $letter has [llength $names] units and the pattern $places places"
        }

        set units [kind_units $kind $devices $names]
        foreach unit $units {
            lassign $unit device_name device
            if {$length eq ""} {
                set length [dict get $device l]
                set first_name $device_name
            } elseif {[dict get $device l] != $length} {
                error "$device_name is [dict get $device l] um long and $first_name $length um, and a stack needs units of one length"
            }
            lassign [dict get $device nets] a b
            if {$a eq $b} {error "$device_name has both ends on $a"}
        }
        set shared [shared_nets $units $rail]

        set slots [lmap slot [chain_slots $kind $units $shared $start] {
            dict set slot chain $letter
        }]
        dict set queues $letter $slots
    }
    foreach letter $pattern {
        if {![dict exists $queues $letter]} {error "$name: the pattern places $letter, which names no chain"}
    }

    # the stack, bottom up
    set first [lindex [dict get $queues [lindex $pattern 0]] 0]
    set stack [list [dict create inst ${name}_dummy_south kind $kind chain {} \
        w [dict get $first w] l $length west $rail east $rail]]
    set index [dict create]
    foreach letter $pattern {
        set queue [dict get $queues $letter]
        set slot [lindex $queue 0]
        dict set queues $letter [lrange $queue 1 end]
        dict set index [dict get $slot inst] [llength $stack]
        lappend stack $slot
    }
    set last [lindex $stack end]
    lappend stack [dict create inst ${name}_dummy_north kind $kind chain {} \
        w [dict get $last w] l $length west $rail east $rail]

    # joins in chain order, with the side they share
    foreach chain $chains {
        lassign $chain letter names start
        for {set i 0} {$i < [llength $names] - 1} {incr i} {
            set lower [dict get $index [lindex $names $i]]
            set upper [dict get $index [lindex $names $i+1]]
            set side [expr {$i % 2 == 0 ? [dict get $other $start] : $start}]
            set net [dict get [lindex $stack $lower] $side]
            lappend joins [list $net $side [expr {min($lower, $upper)}] [expr {max($lower, $upper)}]]
        }
    }

    lassign [stack_slots $kind $stack] placed size
    return [dict create name $name kind $kind rail $rail slots $placed joins $joins \
        tracks [track_plan $joins] size $size]
}

# A track number on its side for every join that skips a slot, the lowest
# free one going up the stack; a track is free above the last slot it reached.
proc layout::track_plan {joins} {
    set plan {}
    foreach side {west east} {
        set spans {}
        set number 0
        foreach join $joins {
            lassign $join net join_side lower upper
            if {$join_side eq $side && $upper - $lower > 1} {
                lappend spans [list $lower $upper $number]
            }
            incr number
        }
        set reached {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span lower upper number
            set track 0
            while {$track < [llength $reached] && [lindex $reached $track] >= $lower} {incr track}
            if {$track == [llength $reached]} {
                lappend reached $upper
            } else {
                lset reached $track $upper
            }
            dict set plan $number $track
        }
        dict set plan $side [llength $reached]
    }
    return $plan
}

# x of a track's centre line, with the stack's lower left at dx
proc layout::track_x {stack side track dx} {
    variable track_offset
    variable track_pitch
    set length [lindex [dict get $stack size] 0]
    if {$side eq "west"} {
        return [snap [expr {$dx - $track_offset - $track * $track_pitch}]]
    }
    return [snap [expr {$dx + $length + $track_offset + $track * $track_pitch}]]
}

# Draws the units at (dx, dy), joins neighbouring heads of one net on
# Metal1 and the other joins on their Metal2 tracks. Returns the heads.
proc layout::draw_interleaved {stack dx dy} {
    set heads [place_slots $stack $dx $dy]
    set plan [dict get $stack tracks]

    set number 0
    foreach join [dict get $stack joins] {
        lassign $join net side lower upper
        lassign [lindex [dict get $heads $side] $lower] - lx0 ly0 lx1 ly1
        lassign [lindex [dict get $heads $side] $upper] - ux0 uy0 ux1 uy1
        if {$upper - $lower == 1} {
            paint_rect m1 $lx0 $ly0 $lx1 $uy1
        } else {
            set x [track_x $stack $side [dict get $plan $number] $dx]
            foreach rect [list [list $lx0 $ly0 $lx1 $ly1] [list $ux0 $uy0 $ux1 $uy1]] {
                lassign $rect x0 y0 x1 y1
                set y [snap [expr {($y0 + $y1) / 2.0}]]
                if {$side eq "west"} {
                    paint_rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
                } else {
                    paint_rect m1 $x0 [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
                }
                via1_at $x $y
            }
            set bottom [expr {($ly0 + $ly1) / 2.0}]
            set top [expr {($uy0 + $uy1) / 2.0}]
            paint_rect m2 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$top + 0.15}]
        }
        incr number
    }
    return $heads
}

# The resistors in series from net start to net end, in that order. Past
# the first unit each net must lead on to exactly one resistor not yet
# passed, and exactly one way out of start may reach end.
proc layout::series_chain {devices start end} {
    if {$start eq $end} {error "$start and $end are one net"}
    set found {}
    foreach first [resistors_on $devices $start {}] {
        set names [list $first]
        set net [far_end $devices $first $start]
        while {$net ne $end} {
            set next [resistors_on $devices $net $names]
            if {[llength $next] != 1} break
            lappend names [lindex $next 0]
            set net [far_end $devices [lindex $next 0] $net]
        }
        if {$net eq $end} {lappend found $names}
    }
    if {[llength $found] != 1} {
        error "from $start to $end, [llength $found] series paths of resistors, not one"
    }
    return [lindex $found 0]
}

proc layout::resistors_on {devices net passed} {
    set names {}
    dict for {name device} $devices {
        if {$name in $passed || ![dict exists $device bulk] || ![dict exists $device nets]} continue
        if {$net in [dict get $device nets]} {lappend names $name}
    }
    return $names
}

proc layout::far_end {devices name net} {
    lindex [lsearch -inline -all -exact -not [dict get $devices $name nets] $net] 0
}
