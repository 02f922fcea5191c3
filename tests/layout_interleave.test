# Interleaved resistor stacks, their Metal2 tracks, series chains and via stacks

# the kit's rppd of W 0.5 and L 84, upright as Magic holds it
proc interleave_unit {child} {
    $child eval {
        set ::cell_bbox {-0.25 -42.43 0.25 42.43}
        set ::shapes {
            {pres -0.25 -42 0.25 42}
            {m1 -0.23 -42.36 0.23 -42.2}
            {m1 -0.23 42.2 0.23 42.36}
        }
    }
}

# Two chains of three rppd units, A from the west and B from the east, stacked
# A B B A A B. XA2 and XB1 list their nets against the chain's direction.
proc interleave_small {child} {
    $child eval {
        proc resistor {a b {l 84.000} {model rppd}} {
            dict create model $model nets [list $a $b] w 0.500 l $l bulk VSS
        }
        proc sides {stack} {
            lmap slot [dict get $stack slots] {
                list [dict get $slot inst] [dict get $slot west] [dict get $slot east]
            }
        }
        set devices [dict create \
            XA1 [resistor ina a1] \
            XA2 [resistor a2 a1] \
            XA3 [resistor a2 outa] \
            XB1 [resistor b1 inb] \
            XB2 [resistor b1 b2] \
            XB3 [resistor b2 VSS]]
        set chains {{A {XA1 XA2 XA3} west} {B {XB1 XB2 XB3} east}}
        set pattern {A B B A A B}
    }
}

# a join's track by the net it carries, so that two orders of joins compare
proc interleave_tracks {child joins} {
    set plan [$child eval [list layout::track_plan $joins]]
    set tracks {}
    set number 0
    foreach join $joins {
        if {[dict exists $plan $number]} {
            dict set tracks [lindex $join 0] [dict get $plan $number]
        }
        incr number
    }
    list [lsort -stride 2 $tracks] [dict get $plan west] [dict get $plan east]
}

# the small stack

test layout-interleave-slots "units bottom up in the pattern's order, a dummy on the rail at each end" -setup {
    set child [layout_interp]
    interleave_unit $child
    interleave_small $child
} -body {
    $child eval {sides [layout::interleaved_stack mix rppd VSS $devices $chains $pattern]}
} -cleanup {interp delete $child} -result {{mix_dummy_south VSS VSS} {XA1 ina a1} {XB1 b1 inb} {XB2 b1 b2} {XA2 a2 a1} {XA3 a2 outa} {XB3 VSS b2} {mix_dummy_north VSS VSS}}

test layout-interleave-joins "joins in chain order with their nets, sides and slot spans, and the tracks of the two that skip" -setup {
    set child [layout_interp]
    interleave_unit $child
    interleave_small $child
} -body {
    $child eval {
        set stack [layout::interleaved_stack mix rppd VSS $devices $chains $pattern]
        list [dict get $stack joins] [dict get $stack tracks]
    }
} -cleanup {interp delete $child} -result {{{a1 east 1 4} {a2 west 4 5} {b1 west 2 3} {b2 east 3 6}} {west 0 0 0 3 1 east 2}}

test layout-interleave-stack "units sit 0.48 um apart at x = 0, and the size spans all eight" -setup {
    set child [layout_interp]
    interleave_unit $child
    interleave_small $child
} -body {
    $child eval {
        set stack [layout::interleaved_stack mix rppd VSS $devices $chains $pattern]
        list [lsort -unique [lmap slot [dict get $stack slots] {dict get $slot x}]] \
            [lmap slot [dict get $stack slots] {dict get $slot y}] \
            [lmap slot [dict get $stack slots] {dict get $slot chain}] \
            [dict get $stack size]
    }
} -cleanup {interp delete $child} -result {0.000 {0.000 0.980 1.960 2.940 3.920 4.900 5.880 6.860} {{} A B B A A B {}} {84.860 7.360}}

test layout-interleave-mirrored "chains started on the other sides swap every net and join side" -setup {
    set child [layout_interp]
    interleave_unit $child
    interleave_small $child
} -body {
    $child eval {
        set stack [layout::interleaved_stack mix rppd VSS $devices \
            {{A {XA1 XA2 XA3} east} {B {XB1 XB2 XB3} west}} $pattern]
        list [sides $stack] [dict get $stack joins] [dict get $stack tracks]
    }
} -cleanup {interp delete $child} -result {{{mix_dummy_south VSS VSS} {XA1 a1 ina} {XB1 inb b1} {XB2 b2 b1} {XA2 a1 a2} {XA3 outa a2} {XB3 b2 VSS} {mix_dummy_north VSS VSS}} {{a1 west 1 4} {a2 east 4 5} {b1 east 2 3} {b2 west 3 6}} {0 0 3 1 west 2 east 0}}

# Three chains of twelve, h m l l m h six times over as in the timing cell.
# The h and m spans cross on the east and the m and l spans on the west.
test layout-interleave-divider "the timing divider's pattern needs two tracks on each side" -setup {
    set child [layout_interp]
    interleave_unit $child
    interleave_small $child
} -body {
    $child eval {
        set devices {}
        set chains {}
        foreach letter {h m l} {
            set names {}
            for {set i 1} {$i <= 12} {incr i} {
                dict set devices R$letter$i [resistor $letter[expr {$i - 1}] $letter$i]
                lappend names R$letter$i
            }
            lappend chains [list $letter $names west]
        }
        set stack [layout::interleaved_stack divider rppd VSS $devices $chains \
            [concat {*}[lrepeat 6 {h m l l m h}]]]
        set tracks [dict get $stack tracks]
        list [dict get $tracks west] [dict get $tracks east] [expr {[dict size $tracks] - 2}] \
            [dict get $stack size]
    }
} -cleanup {interp delete $child} -result {2 2 22 {84.860 36.760}}

# track plans alone

test layout-interleave-plan-overlap "two spans that overlap on one side take a track each" -setup {
    set child [layout_interp]
} -body {
    $child eval {layout::track_plan {{p east 1 4} {q east 2 5}}}
} -cleanup {interp delete $child} -result {west 0 0 0 1 1 east 2}

test layout-interleave-plan-follow "a span that starts above the last one's top reuses its track" -setup {
    set child [layout_interp]
} -body {
    $child eval {layout::track_plan {{p west 1 3} {q west 4 6}}}
} -cleanup {interp delete $child} -result {0 0 1 0 west 1 east 0}

test layout-interleave-plan-touch "spans that meet at one slot take a track each" -setup {
    set child [layout_interp]
} -body {
    $child eval {layout::track_plan {{p west 1 3} {q west 3 6}}}
} -cleanup {interp delete $child} -result {0 0 1 1 west 2 east 0}

test layout-interleave-plan-neighbours "joins of neighbouring slots get no track" -setup {
    set child [layout_interp]
} -body {
    $child eval {layout::track_plan {{p west 1 2} {q east 3 4}}}
} -cleanup {interp delete $child} -result {west 0 east 0}

test layout-interleave-plan-order "the joins in reverse order get the same track each" -setup {
    set child [layout_interp]
    set joins {{p east 1 4} {q east 2 5} {r east 5 7}}
} -body {
    list [interleave_tracks $child $joins] [interleave_tracks $child [lreverse $joins]]
} -cleanup {interp delete $child} -result {{{p 0 q 1 r 0} 0 2} {{p 0 q 1 r 0} 0 2}}

test layout-interleave-track-x "track centres lie 0.6 um out from the units and 0.66 um apart" -setup {
    set child [layout_interp]
} -body {
    $child eval {
        set stack {size {84.860 7.360}}
        list [layout::track_x $stack west 0 3.5] [layout::track_x $stack west 2 3.5] \
            [layout::track_x $stack east 0 3.5] [layout::track_x $stack east 2 3.5]
    }
} -cleanup {interp delete $child} -result {2.900 1.580 88.960 90.280}

# stack errors

test layout-interleave-no-chains "a stack of no chains stops the layout" -setup {
    set child [layout_interp]
    interleave_small $child
} -body {
    $child eval {layout::interleaved_stack mix rppd VSS $devices {} $pattern}
} -cleanup {interp delete $child} -returnCodes error -result {mix: no chains listed}

test layout-interleave-start "a chain starts on the west or the east side only" -setup {
    set child [layout_interp]
    interleave_small $child
} -body {
    $child eval {
        layout::interleaved_stack mix rppd VSS $devices {{A {XA1 XA2 XA3} west} {B {XB1 XB2 XB3} north}} $pattern
    }
} -cleanup {interp delete $child} -returnCodes error -result {mix: chain B starts on north, not west or east}

test layout-interleave-letter-twice "two chains with one letter stop the stack" -setup {
    set child [layout_interp]
    interleave_small $child
} -body {
    $child eval {
        layout::interleaved_stack mix rppd VSS $devices {{A {XA1 XA2 XA3} west} {A {XB1 XB2 XB3} east}} $pattern
    }
} -cleanup {interp delete $child} -returnCodes error -result {mix: two chains are lettered A}

test layout-interleave-empty-chain "a chain of no resistors stops the stack" -setup {
    set child [layout_interp]
    interleave_small $child
} -body {
    $child eval {
        layout::interleaved_stack mix rppd VSS $devices {{A {XA1 XA2 XA3} west} {B {} east}} $pattern
    }
} -cleanup {interp delete $child} -returnCodes error -result {mix: chain B lists no resistors}

test layout-interleave-places "a pattern with one place more or one fewer than a chain's units" -setup {
    set child [layout_interp]
    interleave_small $child
} -body {
    $child eval {
        list [catch {layout::interleaved_stack mix rppd VSS $devices $chains {A B B A A B A}} more] $more \
            [catch {layout::interleaved_stack mix rppd VSS $devices $chains {A B B A A}} fewer] $fewer
    }
} -cleanup {interp delete $child} -result {1 {mix: chain A has 3 units and the pattern 4 places} 1 {mix: chain B has 3 units and the pattern 2 places}}

test layout-interleave-stray-letter "a pattern letter that names no chain stops the stack" -setup {
    set child [layout_interp]
    interleave_small $child
} -body {
    $child eval {layout::interleaved_stack mix rppd VSS $devices $chains {A B B C A A B}}
} -cleanup {interp delete $child} -returnCodes error -result {mix: the pattern places C, which names no chain}

test layout-interleave-model "a unit of another model stops the stack" -setup {
    set child [layout_interp]
    interleave_small $child
} -body {
    $child eval {
        dict set devices XB2 [resistor b1 b2 84.000 rhigh]
        layout::interleaved_stack mix rppd VSS $devices $chains $pattern
    }
} -cleanup {interp delete $child} -returnCodes error -result {XB2 is a rhigh, not a rppd}

test layout-interleave-lengths "a unit of another length stops the stack, also across chains" -setup {
    set child [layout_interp]
    interleave_small $child
} -body {
    $child eval {
        dict set devices XB1 [resistor b1 inb 42.000]
        layout::interleaved_stack mix rppd VSS $devices $chains $pattern
    }
} -cleanup {interp delete $child} -returnCodes error -result {XB1 is 42.000 um long and XA1 84.000 um, and a stack needs units of one length}

test layout-interleave-apart "neighbours in a chain with no net in common stop the stack" -setup {
    set child [layout_interp]
    interleave_small $child
} -body {
    $child eval {
        layout::interleaved_stack mix rppd VSS $devices {{A {XA1 XA3 XA2} west} {B {XB1 XB2 XB3} east}} $pattern
    }
} -cleanup {interp delete $child} -returnCodes error -result {XA1 and XA3 share no single net to join}

test layout-interleave-rail "neighbours that share only the rail stop the stack" -setup {
    set child [layout_interp]
    interleave_small $child
} -body {
    $child eval {
        dict set devices XB2 [resistor b1 VSS]
        layout::interleaved_stack mix rppd VSS $devices $chains $pattern
    }
} -cleanup {interp delete $child} -returnCodes error -result {XB2 and XB3 share no single net to join}

test layout-interleave-shorted "a unit with both ends on one net stops the stack" -setup {
    set child [layout_interp]
    interleave_small $child
} -body {
    $child eval {
        dict set devices XA2 [resistor a1 a1]
        layout::interleaved_stack mix rppd VSS $devices $chains $pattern
    }
} -cleanup {interp delete $child} -returnCodes error -result {XA2 has both ends on a1}

# drawing the small stack at (2, 1)

test layout-interleave-draw-place "every unit is generated at its slot, turned, and marked" -setup {
    set child [layout_interp]
    interleave_unit $child
    interleave_small $child
} -body {
    $child eval {
        set stack [layout::interleaved_stack mix rppd VSS $devices $chains $pattern]
        layout::draw_interleaved $stack 2 1
        list [lmap call [recorded gencell] {lrange $call 1 3}] \
            [llength [recorded clockwise]] [llength $layout::marks]
    }
} -cleanup {interp delete $child} -result {{{mix_dummy_south 2.000 1.000} {XA1 2.000 1.980} {XB1 2.000 2.960} {XB2 2.000 3.940} {XA2 2.000 4.920} {XA3 2.000 5.900} {XB3 2.000 6.880} {mix_dummy_north 2.000 7.860}} 8 8}

test layout-interleave-draw-neighbours "neighbouring heads are joined on Metal1 over the head's width" -setup {
    set child [layout_interp]
    interleave_unit $child
    interleave_small $child
} -body {
    $child eval {
        set stack [layout::interleaved_stack mix rppd VSS $devices $chains $pattern]
        layout::draw_interleaved $stack 2 1
        lsearch -all -inline -index 1 [recorded paint] 2.070
    }
} -cleanup {interp delete $child} -result {{m1 2.070 4.940 2.230 6.380} {m1 2.070 2.980 2.230 4.420}}

test layout-interleave-draw-east-track "a1 on the east: a stub and via1 at each head, and Metal2 on track 0" -setup {
    set child [layout_interp]
    interleave_unit $child
    interleave_small $child
} -body {
    $child eval {
        set stack [layout::interleaved_stack mix rppd VSS $devices $chains $pattern]
        layout::draw_interleaved $stack 2 1
        lrange [recorded paint] 0 4
    }
} -cleanup {interp delete $child} -result {{m1 86.630 2.080 87.610 2.380} {via1 87.360 2.130 87.560 2.330} {m1 86.630 5.020 87.610 5.320} {via1 87.360 5.070 87.560 5.270} {m2 87.310 2.080 87.610 5.320}}

test layout-interleave-draw-tracks "the two east joins run on neighbouring tracks, and nothing else is on Metal2" -setup {
    set child [layout_interp]
    interleave_unit $child
    interleave_small $child
} -body {
    $child eval {
        set stack [layout::interleaved_stack mix rppd VSS $devices $chains $pattern]
        layout::draw_interleaved $stack 2 1
        list [lsearch -all -inline -index 0 [recorded paint] m2] \
            [llength [lsearch -all -index 0 [recorded paint] via1]] [llength [recorded paint]]
    }
} -cleanup {interp delete $child} -result {{{m2 87.310 2.080 87.610 5.320} {m2 87.970 4.040 88.270 7.280}} 4 12}

test layout-interleave-draw-west-track "a1 on the west: the stubs run from the track to the heads' east edge" -setup {
    set child [layout_interp]
    interleave_unit $child
    interleave_small $child
} -body {
    $child eval {
        set stack [layout::interleaved_stack mix rppd VSS $devices \
            {{A {XA1 XA2 XA3} east} {B {XB1 XB2 XB3} west}} $pattern]
        layout::draw_interleaved $stack 2 1
        lrange [recorded paint] 0 4
    }
} -cleanup {interp delete $child} -result {{m1 1.250 2.080 2.230 2.380} {via1 1.300 2.130 1.500 2.330} {m1 1.250 5.020 2.230 5.320} {via1 1.300 5.070 1.500 5.270} {m2 1.250 2.080 1.550 5.320}}

# series chains

# the divider's resistors, the middle segment's second unit listed VL first
proc interleave_divider {child} {
    $child eval {
        proc resistor {a b} {
            dict create model rppd nets [list $a $b] w 0.500 l 84.000 bulk VSS
        }
        set devices [dict create \
            XR1 [resistor VDD h1] \
            XR2 [resistor h1 VH] \
            XR3 [resistor VH m1] \
            XR4 [resistor VL m1] \
            XR5 [resistor VL l1] \
            XR6 [resistor l1 VSS]]
    }
}

test layout-interleave-series-plain "a plain chain from one end to the other" -setup {
    set child [layout_interp]
    interleave_divider $child
} -body {
    $child eval {list [layout::series_chain $devices VDD VH] [layout::series_chain $devices VSS VDD]}
} -cleanup {interp delete $child} -result {{XR1 XR2} {XR6 XR5 XR4 XR3 XR2 XR1}}

test layout-interleave-series-branch "from a tap between two segments only one way reaches the end" -setup {
    set child [layout_interp]
    interleave_divider $child
} -body {
    $child eval {list [layout::series_chain $devices VH VL] [layout::series_chain $devices VL VSS]}
} -cleanup {interp delete $child} -result {{XR3 XR4} {XR5 XR6}}

test layout-interleave-series-none "a break in the chain leaves no path" -setup {
    set child [layout_interp]
    interleave_divider $child
} -body {
    $child eval {
        dict unset devices XR3
        layout::series_chain $devices VDD VL
    }
} -cleanup {interp delete $child} -returnCodes error -result {from VDD to VL, 0 series paths of resistors, not one}

test layout-interleave-series-two "two resistor paths between the nets stop the chain" -setup {
    set child [layout_interp]
    interleave_divider $child
} -body {
    $child eval {
        dict set devices XR7 [resistor VH bypass]
        dict set devices XR8 [resistor bypass VL]
        layout::series_chain $devices VH VL
    }
} -cleanup {interp delete $child} -returnCodes error -result {from VH to VL, 2 series paths of resistors, not one}

test layout-interleave-series-same "a chain from a net to itself stops" -setup {
    set child [layout_interp]
    interleave_divider $child
} -body {
    $child eval {layout::series_chain $devices VH VH}
} -cleanup {interp delete $child} -returnCodes error -result {VH and VH are one net}

test layout-interleave-series-capacitor "a capacitor across the segment is no second path" -setup {
    set child [layout_interp]
    interleave_divider $child
} -body {
    $child eval {
        dict set devices XC2 [dict create model cap_cmim nets {VH VL} w 18.000 l 18.000]
        layout::series_chain $devices VH VL
    }
} -cleanup {interp delete $child} -result {XR3 XR4}

# XM1 has its drain on VH and its gate on VL, and read_subckt gives it no nets.
test layout-interleave-series-netlist "capacitors and a transistor read from a netlist are passed over" -setup {
    set child [layout_interp]
} -body {
    $child eval [list set path [file join $::root tests cases layout_interleave_divider.spice]]
    $child eval {
        set devices [layout::read_subckt $path divider]
        list [layout::series_chain $devices VDD VH] [layout::series_chain $devices VH VL] \
            [layout::series_chain $devices VL VSS]
    }
} -cleanup {interp delete $child} -result {{XR1 XR2} {XR3 XR4} {XR5 XR6}}

# via stacks

test layout-interleave-via-stack-low "Metal1 to Metal3: a 0.4 um pad on Metal1, 0.5 um above, 0.2 um vias" -setup {
    set child [layout_interp]
} -body {
    $child eval {
        layout::via_stack 1 3 1 2
        recorded paint
    }
} -cleanup {interp delete $child} -result {{m1 0.800 1.800 1.200 2.200} {via1 0.900 1.900 1.100 2.100} {m2 0.750 1.750 1.250 2.250} {via2 0.900 1.900 1.100 2.100} {m3 0.750 1.750 1.250 2.250}}

test layout-interleave-via-stack-high "Metal2 to Metal4 starts on a 0.5 um pad" -setup {
    set child [layout_interp]
} -body {
    $child eval {
        layout::via_stack 2 4 10.5 3.25
        recorded paint
    }
} -cleanup {interp delete $child} -result {{m2 10.250 3.000 10.750 3.500} {via2 10.400 3.150 10.600 3.350} {m3 10.250 3.000 10.750 3.500} {via3 10.400 3.150 10.600 3.350} {m4 10.250 3.000 10.750 3.500}}
