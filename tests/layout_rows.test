# Row planning, stacking, spines, routing and labels, with fake fingers of
# active 0.9 + L by W + 0.6 (tests/magic_stubs.tcl).

test layout-finger-width "a finger's width is W over ng m, on a 10 nm grid" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        list [layout::finger_width [device sg13_hv_nmos d g s 10 2 2 1]] \
            [layout::finger_width [device sg13_hv_nmos d g s 3.333 2 1 3]] \
            [layout::finger_length [device sg13_hv_nmos d g s 1 0.454]]
    }
} -cleanup {interp delete $child} -result {5.00 1.11 0.45}

test layout-plain-row "a plain row holds every finger of each device in the order given" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        set devices [dict create \
            XM5 [device sg13_hv_nmos out VBN VSS 4 1 2 1] \
            XM7 [device sg13_hv_nmos tail VBN VSS 6 1 1 2]]
        set row [layout::plain_row sink nmos VSS $devices {XM7 XM5}]
        list [insts $row] [lmap slot [dict get $row slots] {dict get $slot w}]
    }
} -cleanup {interp delete $child} -result {{XM7_0 XM7_1 XM5_0 XM5_1} {3.00 3.00 2.00 2.00}}

test layout-matched-two "two fingers each give dummy A B B A dummy" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        set devices [dict create \
            XA [device sg13_hv_nmos n1 INP tail 4 1 2] \
            XB [device sg13_hv_nmos n2 INN tail 4 1 2]]
        insts [layout::matched_row pair nmos VSS $devices XA XB]
    }
} -cleanup {interp delete $child} -result {pair_dummy_west XA_0 XB_0 XB_1 XA_1 pair_dummy_east}

test layout-matched-four "four fingers each repeat A B B A" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        set devices [dict create \
            XA [device sg13_hv_nmos n1 INP tail 8 1 4] \
            XB [device sg13_hv_nmos n2 INN tail 8 1 4]]
        insts [layout::matched_row pair nmos VSS $devices XA XB]
    }
} -cleanup {interp delete $child} -result {pair_dummy_west XA_0 XB_0 XB_1 XA_1 XA_2 XB_2 XB_3 XA_3 pair_dummy_east}

test layout-matched-unequal "unequal finger counts, either device the larger" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        set small [device sg13_hv_pmos n1 INP tail 2 1 1]
        set large [device sg13_hv_pmos n2 INN tail 6 1 3]
        list [insts [layout::matched_row m pmos VDD [dict create XA $small XB $large] XA XB]] \
            [insts [layout::matched_row m pmos VDD [dict create XA $large XB $small] XA XB]]
    }
} -cleanup {interp delete $child} -result {{m_dummy_west XA_0 XB_0 XB_1 XB_2 m_dummy_east} {m_dummy_west XA_0 XB_0 XA_1 XA_2 m_dummy_east}}

test layout-matched-dummies "each dummy copies its neighbour's finger and sits on the rail" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        set devices [dict create \
            XA [device sg13_hv_nmos n1 INP tail 4 1] \
            XB [device sg13_hv_nmos n2 INN tail 6 2]]
        set slots [dict get [layout::matched_row pair nmos VSS $devices XA XB] slots]
        list [lindex $slots 0] [lindex $slots end]
    }
} -cleanup {interp delete $child} -result {{inst pair_dummy_west model sg13_hv_nmos w 4.00 l 1.00 gate VSS drain VSS source VSS} {inst pair_dummy_east model sg13_hv_nmos w 6.00 l 2.00 gate VSS drain VSS source VSS}}

# two fingers of W 2 and L 1, sources on tail
proc pair_row {child {kind nmos} {rail VSS}} {
    $child eval [list set kind $kind]
    $child eval [list set rail $rail]
    $child eval {
        set devices [dict create \
            XA [device sg13_hv_nmos n1 INP tail 2 1] \
            XB [device sg13_hv_nmos n2 INN tail 2 1]]
        layout::plan_row [layout::plain_row a $kind $rail $devices {XA XB}]
    }
}

test layout-plan-row "a planned row: finger places, width, tracks below for drains and sources, above for gates" -setup {
    set child [layout_interp_fake]
} -body {
    set row [pair_row $child]
    list [fixed [lmap slot [dict get $row slots] {dict get $slot x}]] \
        [fixed [lmap slot [dict get $row slots] {dict get $slot y}]] \
        [fixed [dict get $row width]] \
        [dict map {net y} [dict get $row tracks lower] {format %.3f $y}] \
        [dict map {net y} [dict get $row tracks upper] {format %.3f $y}] \
        [fixed [list [dict get $row inner_bottom] [dict get $row inner_top]]]
} -cleanup {interp delete $child} -result {{0.000 2.400} {-2.000 -2.000} 4.300 {n1 -2.450 tail -3.110 n2 -3.770} {INP 1.050 INN 1.710} {-4.320 2.260}}

test layout-plan-rail-row "a row whose every net is the rail has no tracks" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        set row [layout::plan_row [layout::plain_row d nmos VSS \
            [dict create XD [device sg13_hv_nmos VSS VSS VSS 2 1]] XD]]
        list [dict get $row tracks] [dict get $row inner_bottom] [dict get $row inner_top]
    }
} -cleanup {interp delete $child} -result {{} -2.600 1.200}

# a PMOS finger of W 2 and L 1 from out to VDD, gate on n1
proc output_row {child {kind pmos}} {
    $child eval [list set kind $kind]
    $child eval {
        layout::plan_row [layout::plain_row b $kind VDD \
            [dict create XP [device sg13_hv_pmos out n1 VDD 2 1]] XP]
    }
}

proc stacked_pair {child {second pmos}} {
    set rows [list [pair_row $child] [output_row $child $second]]
    $child eval [list layout::stack_rows $rows]
}

test layout-stack-kinds "an NMOS ring from y = 0, then a PMOS ring one well gap above it" -setup {
    set child [layout_interp_fake]
} -body {
    lmap row [stacked_pair $child] {
        list [fixed [dict get $row ring]] [fixed [list [dict get $row dx] [dict get $row dy]]] \
            [dict map {net y} [dict get $row tracks lower] {format %.3f $y}]
    }
} -cleanup {interp delete $child} -result {{{-2.950 0.000 2.950 6.980} {-2.150 4.520} {n1 2.070 tail 1.410 n2 0.750}} {{-2.950 8.980 2.950 13.980} {-0.950 12.180} {out 9.730}}}

test layout-stack-same-kind "two rows of one kind share a ring side" -setup {
    set child [layout_interp_fake]
} -body {
    lmap row [stacked_pair $child nmos] {fixed [dict get $row ring]}
} -cleanup {interp delete $child} -result {{-2.950 0.000 2.950 6.980} {-2.950 6.980 2.950 11.980}}

test layout-spine-mean "a net with a track in two rows gets one spine at the mean x of its taps" -setup {
    set child [layout_interp_fake]
} -body {
    set rows [stacked_pair $child]
    $child eval [list layout::plan_spines $rows]
} -cleanup {interp delete $child} -result {n1 -0.975}

test layout-spine-pitch "spines closer than their pitch are pushed apart and centred on their wanted span" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        set devices [dict create XA [device sg13_hv_nmos X Y VSS 2 0.5]]
        set row [layout::plan_row [layout::plain_row a nmos VSS $devices XA]]
        set rows [layout::stack_rows [list $row [dict set row name b]]]
        dict map {net x} [layout::plan_spines $rows] {format %.3f $x}
    }
} -cleanup {interp delete $child} -result {X -0.600 Y 0.100}

# pair row with a dummy at each end, alone in its ring
proc matched_alone {child} {
    $child eval {
        set devices [dict create \
            XA [device sg13_hv_nmos n1 INP tail 2 1] \
            XB [device sg13_hv_nmos n2 INN tail 2 1]]
        set rows [layout::stack_rows [list [layout::plan_row \
            [layout::matched_row pair nmos VSS $devices XA XB]]]]
        lindex $rows 0
    }
}

test layout-route-stubs "rail stubs run into the ring, other stubs stop at their track on a via" -setup {
    set child [layout_interp_fake]
} -body {
    set row [matched_alone $child]
    $child eval [list layout::route_row $row {}]
    set painted [$child eval {recorded paint}]
    set wanted {
        {m1 -3.730 4.820 -3.470 6.980}
        {m1 -4.480 0.000 -4.220 4.420}
        {m1 -1.330 4.820 -1.070 5.720}
        {m1 -2.080 1.920 -1.820 4.420}
        {via1 -1.300 5.470 -1.100 5.670}
        {m2 -2.200 1.920 -1.700 2.220}
        {m2 -0.700 1.260 2.200 1.560}
    }
    list [fixed [dict get $row ring]] [lmap shape $wanted {expr {$shape in $painted}}]
} -cleanup {interp delete $child} -result {{-5.350 0.000 5.350 6.980} {1 1 1 1 1 1 1}}

test layout-draw-spines "a spine on Metal3 spans its tracks with a via on each" -setup {
    set child [layout_interp_fake]
} -body {
    set rows [stacked_pair $child]
    $child eval [list layout::draw_spines $rows {n1 -0.975}]
    $child eval {recorded paint}
} -cleanup {interp delete $child} -result {{m3 -1.125 1.920 -0.825 13.380} {via2 -1.075 1.970 -0.875 2.170} {via2 -1.075 13.130 -0.875 13.330}}

test layout-label-spot "labels sit mid-spine on Metal3, else on the first track on Metal2" -setup {
    set child [layout_interp_fake]
} -body {
    set rows [stacked_pair $child]
    lmap net {n1 tail absent} {
        $child eval [list layout::label_spot $rows {n1 -0.975} $net]
    }
} -cleanup {interp delete $child} -result {{m3 -0.975 7.650} {m2 -0.450 1.410} {}}

test layout-label-ports "ports are labelled and made ports, internal nets only labelled" -setup {
    set child [layout_interp_fake]
} -body {
    set rows [stacked_pair $child]
    $child eval [list layout::label_nets $rows {n1 -0.975} tail n1]
    $child eval {set ::calls}
} -cleanup {interp delete $child} -result {{label tail m2 -0.550 1.310 -0.350 1.510} {port make} {label n1 m3 -1.075 7.550 -0.875 7.750}}

test layout-label-missing-port "a port with no metal stops the layout" -setup {
    set child [layout_interp_fake]
} -body {
    set rows [stacked_pair $child]
    $child eval [list layout::label_nets $rows {} {tail absent} {}]
} -cleanup {interp delete $child} -returnCodes error -result {no metal to label port absent on}

test layout-label-missing-internal "an internal net with no metal is left unlabelled with a warning" -setup {
    set child [layout_interp_fake]
    $child eval {set ::warnings {}}
    $child eval {proc layout::warn {text} {lappend ::warnings $text}}
} -body {
    set rows [stacked_pair $child]
    $child eval [list layout::label_nets $rows {} {} absent]
    $child eval {list $::calls $::warnings}
} -cleanup {interp delete $child} -result {{} {{no metal to label absent on}}}

test layout-ring-boxes "ring boxes by row name" -setup {
    set child [layout_interp_fake]
} -body {
    set rows [stacked_pair $child]
    dict map {name ring} [$child eval [list layout::ring_boxes $rows]] {fixed $ring}
} -cleanup {interp delete $child} -result {a {-2.950 0.000 2.950 6.980} b {-2.950 8.980 2.950 13.980}}
