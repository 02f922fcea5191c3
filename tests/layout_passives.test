# Resistors, capacitors and the rows and straps around them, drawn against
# the recording stubs

# the kit's rppd of W 0.5 and L 84, upright as Magic holds it
proc stub_rppd {child} {
    $child eval {
        set ::cell_bbox {-0.25 -42.43 0.25 42.43}
        set ::shapes {
            {pres -0.25 -42 0.25 42}
            {m1 -0.23 -42.36 0.23 -42.2}
            {m1 -0.23 42.2 0.23 42.36}
        }
    }
}

# the same unit at W 1
proc stub_wide_rppd {child} {
    $child eval {
        set ::cell_bbox {-0.5 -42.43 0.5 42.43}
        set ::shapes {
            {pres -0.5 -42 0.5 42}
            {m1 -0.48 -42.36 0.48 -42.2}
            {m1 -0.48 42.2 0.48 42.36}
        }
    }
}

# the kit's rhigh of W 0.5 and L 2.05, upright, with its body on xres
proc stub_rhigh {child} {
    $child eval {
        set ::cell_bbox {-0.25 -1.455 0.25 1.455}
        set ::shapes {
            {xres -0.25 -1.025 0.25 1.025}
            {m1 -0.23 -1.385 0.23 -1.225}
            {m1 -0.23 1.225 0.23 1.385}
        }
    }
}

# four rhigh units in series from A to B, as in the timing cell
proc stub_rhigh_chain {child} {
    $child eval {
        proc unit {a b {model rhigh}} {
            dict create model $model nets [list $a $b] w 0.500 l 2.050 bulk VSS
        }
        set devices [dict create \
            XRH1 [unit A n1] \
            XRH2 [unit n1 n2] \
            XRH3 [unit n2 n3] \
            XRH4 [unit n3 B]]
        set series {XRH1 XRH2 XRH3 XRH4}
    }
}

# the kit's cap_cmim of 18 by 18
proc stub_cmim {child} {
    $child eval {
        set ::cell_bbox {-9.6 -9.6 9.6 9.6}
        set ::shapes {
            {m5 -9.6 -9.6 9.6 9.6}
            {mimcc -8.8 -8.8 8.8 8.8}
        }
    }
}

# resistors as read_subckt gives them, and the bias cell's divider
proc stub_divider {child} {
    $child eval {
        proc resistor {a b {w 0.500} {model rppd}} {
            dict create model $model nets [list $a $b] w $w l 84.000 bulk VSS
        }
        proc sides {chain} {
            lmap slot [dict get $chain slots] {
                list [dict get $slot inst] [dict get $slot west] [dict get $slot east]
            }
        }
        set devices [dict create \
            XR1 [resistor s r1] \
            XR2 [resistor r1 r2] \
            XR3 [resistor r2 r3] \
            XR4 [resistor r3 r4] \
            XR5 [resistor r4 VSS]]
        set divider {XR5 XR4 XR3 XR2 XR1}
    }
}

proc passives_folder {} {
    close [file tempfile path passives_]
    file delete $path
    file mkdir $path
    return $path
}

proc passives_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc passives_read {name cell} {
    set child [layout_interp]
    try {
        $child eval [list layout::read_subckt [file join $::root tests cases layout_passives_$name.spice] $cell]
    } finally {
        interp delete $child
    }
}

# turning a unit on its side

test layout-passives-turn-box "a box turned clockwise about its lower left corner" -setup {
    set child [layout_interp]
} -body {
    $child eval {layout::turn_clockwise {1 2 3 5} 4}
} -cleanup {interp delete $child} -result {2.000 1.000 5.000 3.000}

test layout-passives-turn-body "the upright rppd body lies along x once turned" -setup {
    set child [layout_interp]
} -body {
    $child eval {layout::turn_clockwise {0 0.43 0.5 84.43} 0.5}
} -cleanup {interp delete $child} -result {0.430 0.000 84.430 0.500}

# resistor units

test layout-passives-resistor-shapes "a lying unit: its size, strip and body, and the south head on the west" -setup {
    set child [layout_interp]
    stub_rppd $child
} -body {
    $child eval {layout::resistor_shapes rppd 0.500 84.000}
} -cleanup {interp delete $child} -result {cell stub_finger kind rppd size {84.860 0.500} strip {0.000 0.000 84.860 0.500} body {0.430 0.000 84.430 0.500} west {0.070 0.020 0.230 0.480} east {84.630 0.020 84.790 0.480}}

test layout-passives-resistor-once "each unit size is made once, with square contacts and no guard ring" -setup {
    set child [layout_interp]
    stub_rppd $child
} -body {
    $child eval {
        set layout::top cell
        layout::resistor_shapes rppd 0.500 84.000
        layout::resistor_shapes rppd 0.500 84.000
        list [recorded makecell] [recorded load]
    }
} -cleanup {interp delete $child} -result {{{sg13g2::rppd w 0.500 l 84.000 m 1 nx 1 snake 0 dummy 0 guard 0 bar 0 vias 0 doports 0}} {stub_finger cell}}

test layout-passives-resistor-sizes "two unit sizes get a cell each" -setup {
    set child [layout_interp]
} -body {
    $child eval {set ::made {rppd_narrow rppd_wide}}
    stub_rppd $child
    set narrow [$child eval {layout::resistor_shapes rppd 0.500 84.000}]
    stub_wide_rppd $child
    set wide [$child eval {layout::resistor_shapes rppd 1.000 84.000}]
    list [dict get $narrow cell] [dict get $narrow size] [dict get $wide cell] [dict get $wide size] [dict get $wide west]
} -cleanup {interp delete $child} -result {rppd_narrow {84.860 0.500} rppd_wide {84.860 1.000} {0.070 0.020 0.230 0.980}}

test layout-passives-resistor-unknown "a resistor kind without a generator stops the layout" -setup {
    set child [layout_interp]
} -body {
    $child eval {layout::resistor_shapes nokit 0.500 84.000}
} -cleanup {interp delete $child} -returnCodes error -result {nokit: no such resistor kind, the library draws rppd, rhigh}

test layout-passives-place-resistor "a unit is generated upright at the point, turned, and its strip kept as a mark" -setup {
    set child [layout_interp]
    stub_rppd $child
} -body {
    $child eval {layout::place_resistor XR1 rppd 0.500 84.000 2 3}
    set steps [$child eval {
        lmap call $::calls {
            if {[lindex $call 0] ni {gencell select clockwise}} continue
            set call
        }
    }]
    set marks [$child eval {set layout::marks}]
    set mark [lindex $marks 0]
    list $steps [$child eval {dict get $::parameters XR1}] \
        [llength $marks] [list [lindex $mark 0] {*}[fixed [lrange $mark 1 end]]]
} -cleanup {interp delete $child} -result {{{gencell sg13g2::rppd XR1 2.000 3.000 2.000 3.000} {select cell XR1} {clockwise 90}} {w 0.500 l 84.000 m 1 nx 1 snake 0 dummy 0 guard 0 bar 0 vias 0 doports 0} 1 {rppd 2.000 3.000 86.860 3.500}}

# resistor chains

test layout-passives-chain-east "the divider from VSS on the east, with a dummy on the rail at each end" -setup {
    set child [layout_interp]
    stub_rppd $child
    stub_divider $child
} -body {
    $child eval {sides [layout::resistor_chain bias_r rppd VSS $devices $divider east]}
} -cleanup {interp delete $child} -result {{bias_r_dummy_south VSS VSS} {XR5 r4 VSS} {XR4 r4 r3} {XR3 r2 r3} {XR2 r2 r1} {XR1 s r1} {bias_r_dummy_north VSS VSS}}

test layout-passives-chain-west "the divider from VSS on the west" -setup {
    set child [layout_interp]
    stub_rppd $child
    stub_divider $child
} -body {
    $child eval {sides [layout::resistor_chain bias_r rppd VSS $devices $divider west]}
} -cleanup {interp delete $child} -result {{bias_r_dummy_south VSS VSS} {XR5 VSS r4} {XR4 r3 r4} {XR3 r3 r2} {XR2 r1 r2} {XR1 r1 s} {bias_r_dummy_north VSS VSS}}

test layout-passives-chain-stack "units sit 0.48 um apart at x = 0, and the chain's size spans them" -setup {
    set child [layout_interp]
    stub_rppd $child
    stub_divider $child
} -body {
    $child eval {
        set chain [layout::resistor_chain bias_r rppd VSS $devices $divider east]
        list [lmap slot [dict get $chain slots] {dict get $slot x}] \
            [lmap slot [dict get $chain slots] {dict get $slot y}] \
            [dict get $chain size] [dict get $chain rail]
    }
} -cleanup {interp delete $child} -result {{0.000 0.000 0.000 0.000 0.000 0.000 0.000} {0.000 0.980 1.960 2.940 3.920 4.900 5.880} {84.860 6.380} VSS}

test layout-passives-chain-one "a single unit has its first terminal on the start side" -setup {
    set child [layout_interp]
    stub_rppd $child
    stub_divider $child
} -body {
    $child eval {
        set chain [layout::resistor_chain r rppd VSS $devices XR1 east]
        list [sides $chain] [lmap slot [dict get $chain slots] {dict get $slot y}] [dict get $chain size]
    }
} -cleanup {interp delete $child} -result {{{r_dummy_south VSS VSS} {XR1 r1 s} {r_dummy_north VSS VSS}} {0.000 0.980 1.960} {84.860 2.460}}

test layout-passives-chain-two "two units: the free end of the first on the start side, their join on the other" -setup {
    set child [layout_interp]
    stub_rppd $child
    stub_divider $child
} -body {
    $child eval {
        set chain [layout::resistor_chain r rppd VSS $devices {XR1 XR2} west]
        list [sides $chain] [dict get $chain size]
    }
} -cleanup {interp delete $child} -result {{{r_dummy_south VSS VSS} {XR1 s r1} {XR2 r2 r1} {r_dummy_north VSS VSS}} {84.860 3.440}}

test layout-passives-chain-rail "two units from the rail and back join on their other net" -setup {
    set child [layout_interp]
    stub_rppd $child
    stub_divider $child
} -body {
    $child eval {
        set devices [dict create XRA [resistor VSS mid] XRB [resistor mid VSS]]
        sides [layout::resistor_chain r rppd VSS $devices {XRA XRB} east]
    }
} -cleanup {interp delete $child} -result {{r_dummy_south VSS VSS} {XRA mid VSS} {XRB mid VSS} {r_dummy_north VSS VSS}}

test layout-passives-chain-widths "each unit is stacked at its own width, and each dummy copies its neighbour" -setup {
    set child [layout_interp]
    stub_rppd $child
    $child eval {layout::resistor_shapes rppd 0.500 84.000}
    stub_wide_rppd $child
    $child eval {layout::resistor_shapes rppd 1.000 84.000}
    stub_divider $child
} -body {
    $child eval {
        dict set devices XR1 [resistor s r1 1.000]
        set chain [layout::resistor_chain r rppd VSS $devices {XR2 XR1} west]
        list [lmap slot [dict get $chain slots] {list [dict get $slot w] [dict get $slot y]}] \
            [dict get $chain size]
    }
} -cleanup {interp delete $child} -result {{{0.500 0.000} {0.500 0.980} {1.000 1.960} {1.000 3.440}} {84.860 4.440}}

test layout-passives-chain-model "a resistor of another model stops the chain" -setup {
    set child [layout_interp]
    stub_divider $child
} -body {
    $child eval {
        dict set devices XR3 [resistor r2 r3 0.500 rhigh]
        layout::resistor_chain r rppd VSS $devices $divider east
    }
} -cleanup {interp delete $child} -returnCodes error -result {XR3 is a rhigh, not a rppd}

test layout-passives-chain-apart "neighbours with no net in common stop the chain" -setup {
    set child [layout_interp]
    stub_divider $child
} -body {
    $child eval {layout::resistor_chain r rppd VSS $devices {XR5 XR3} east}
} -cleanup {interp delete $child} -returnCodes error -result {XR5 and XR3 share no single net to join}

test layout-passives-chain-shorted "a unit with both ends on one net stops the chain" -setup {
    set child [layout_interp]
    stub_divider $child
} -body {
    $child eval {
        dict set devices XR1 [resistor r1 r1]
        layout::resistor_chain r rppd VSS $devices {XR2 XR1} east
    }
} -cleanup {interp delete $child} -returnCodes error -result {XR1 has both ends on r1}

test layout-passives-chain-start "a chain starts on the west or the east side only" -setup {
    set child [layout_interp]
    stub_divider $child
} -body {
    $child eval {layout::resistor_chain r rppd VSS $devices $divider north}
} -cleanup {interp delete $child} -returnCodes error -result {start must be west or east, not north}

test layout-passives-chain-empty "a chain of no resistors stops the layout" -setup {
    set child [layout_interp]
    stub_divider $child
} -body {
    $child eval {layout::resistor_chain r rppd VSS $devices {} east}
} -cleanup {interp delete $child} -returnCodes error -result {r: no resistors listed}

test layout-passives-chain-heads "heads of each side, bottom up, with their nets at the chain's offset" -setup {
    set child [layout_interp]
    stub_rppd $child
    stub_divider $child
} -body {
    set heads [$child eval {
        set chain [layout::resistor_chain r rppd VSS $devices {XR1 XR2} west]
        layout::chain_heads $chain 2 1
    }]
    dict map {side list} $heads {
        lmap head $list {list [lindex $head 0] {*}[fixed [lrange $head 1 end]]}
    }
} -cleanup {interp delete $child} -result {west {{VSS 2.070 1.020 2.230 1.480} {s 2.070 2.000 2.230 2.460} {r2 2.070 2.980 2.230 3.440} {VSS 2.070 3.960 2.230 4.420}} east {{VSS 86.630 1.020 86.790 1.480} {r1 86.630 2.000 86.790 2.460} {r1 86.630 2.980 86.790 3.440} {VSS 86.630 3.960 86.790 4.420}}}

test layout-passives-draw-chain "every unit is placed, and Metal1 joins only neighbouring heads of one net on one side" -setup {
    set child [layout_interp]
    stub_rppd $child
    stub_divider $child
} -body {
    $child eval {
        set chain [layout::resistor_chain bias_r rppd VSS $devices $divider east]
        set heads [layout::draw_chain $chain 1 2]
        list [lmap call [recorded gencell] {list [lindex $call 1] [lindex $call 3]}] \
            [llength [recorded clockwise]] [llength $layout::marks] \
            [recorded paint] [dict keys $heads]
    }
} -cleanup {interp delete $child} -result {{{bias_r_dummy_south 2.000} {XR5 2.980} {XR4 3.960} {XR3 4.940} {XR2 5.920} {XR1 6.900} {bias_r_dummy_north 7.880}} 7 7 {{m1 1.070 3.000 1.230 4.440} {m1 1.070 4.960 1.230 6.400} {m1 85.630 2.020 85.790 3.460} {m1 85.630 3.980 85.790 5.420} {m1 85.630 5.940 85.790 7.380}} {west east}}

# rhigh units

test layout-passives-rhigh-shapes "an rhigh unit is read from its xres body and Metal1 heads" -setup {
    set child [layout_interp]
    stub_rhigh $child
} -body {
    $child eval {layout::resistor_shapes rhigh 0.500 2.050}
} -cleanup {interp delete $child} -result {cell stub_finger kind rhigh size {2.910 0.500} strip {0.000 0.000 2.910 0.500} body {0.430 0.000 2.480 0.500} west {0.070 0.020 0.230 0.480} east {2.680 0.020 2.840 0.480}}

test layout-passives-rhigh-generator "an rhigh unit is made once by the kit's rhigh generator, with the rppd parameters" -setup {
    set child [layout_interp]
    stub_rhigh $child
} -body {
    $child eval {
        layout::resistor_shapes rhigh 0.500 2.050
        layout::resistor_shapes rhigh 0.500 2.050
        recorded makecell
    }
} -cleanup {interp delete $child} -result {{sg13g2::rhigh w 0.500 l 2.050 m 1 nx 1 snake 0 dummy 0 guard 0 bar 0 vias 0 doports 0}}

test layout-passives-rhigh-kinds "rhigh and rppd units of one size are made and kept apart" -setup {
    set child [layout_interp]
} -body {
    $child eval {set ::made {rhigh_cell rppd_cell}}
    stub_rhigh $child
    set rhigh [$child eval {layout::resistor_shapes rhigh 0.500 2.050}]
    $child eval {set ::shapes [lreplace $::shapes 0 0 {pres -0.25 -1.025 0.25 1.025}]}
    set rppd [$child eval {layout::resistor_shapes rppd 0.500 2.050}]
    list [dict get $rhigh cell] [dict get $rhigh kind] [dict get $rppd cell] [dict get $rppd kind] \
        [dict get [$child eval {layout::resistor_shapes rhigh 0.500 2.050}] cell]
} -cleanup {interp delete $child} -result {rhigh_cell rhigh rppd_cell rppd rhigh_cell}

test layout-passives-rhigh-chain "four rhigh units from A on the west, 0.98 um apart, with a dummy at each end" -setup {
    set child [layout_interp]
    stub_rhigh $child
    stub_divider $child
    stub_rhigh_chain $child
} -body {
    $child eval {
        set chain [layout::resistor_chain rt rhigh VSS $devices $series west]
        list [sides $chain] [lsort -unique [lmap slot [dict get $chain slots] {dict get $slot kind}]] \
            [lmap slot [dict get $chain slots] {dict get $slot y}] [dict get $chain size] [dict get $chain kind]
    }
} -cleanup {interp delete $child} -result {{{rt_dummy_south VSS VSS} {XRH1 A n1} {XRH2 n2 n1} {XRH3 n2 n3} {XRH4 B n3} {rt_dummy_north VSS VSS}} rhigh {0.000 0.980 1.960 2.940 3.920 4.900} {2.910 5.400} rhigh}

test layout-passives-rhigh-draw "an rhigh chain is drawn by the rhigh generator, joined on Metal1 and marked as rhigh" -setup {
    set child [layout_interp]
    stub_rhigh $child
    stub_divider $child
    stub_rhigh_chain $child
} -body {
    set drawn [$child eval {
        set chain [layout::resistor_chain rt rhigh VSS $devices $series west]
        layout::draw_chain $chain 1 2
        list [lmap call [recorded gencell] {lrange $call 0 3}] [dict get $::parameters XRH1] [recorded paint]
    }]
    lappend drawn [lmap mark [$child eval {set layout::marks}] {list [lindex $mark 0] {*}[fixed [lrange $mark 1 end]]}]
} -cleanup {interp delete $child} -result {{{sg13g2::rhigh rt_dummy_south 1.000 2.000} {sg13g2::rhigh XRH1 1.000 2.980} {sg13g2::rhigh XRH2 1.000 3.960} {sg13g2::rhigh XRH3 1.000 4.940} {sg13g2::rhigh XRH4 1.000 5.920} {sg13g2::rhigh rt_dummy_north 1.000 6.900}} {w 0.500 l 2.050 m 1 nx 1 snake 0 dummy 0 guard 0 bar 0 vias 0 doports 0} {{m1 1.070 3.980 1.230 5.420} {m1 3.680 3.000 3.840 4.440} {m1 3.680 4.960 3.840 6.400}} {{rhigh 1.000 2.000 3.910 2.500} {rhigh 1.000 2.980 3.910 3.480} {rhigh 1.000 3.960 3.910 4.460} {rhigh 1.000 4.940 3.910 5.440} {rhigh 1.000 5.920 3.910 6.420} {rhigh 1.000 6.900 3.910 7.400}}}

test layout-passives-rhigh-marks "an rhigh unit's strip goes to the marks file as rhigh" -setup {
    set child [layout_interp]
    stub_rhigh $child
    set folder [passives_folder]
} -body {
    $child eval {layout::place_resistor XRH1 rhigh 0.500 2.050 1 2}
    $child eval [list layout::add_marks [file join $folder timing]]
    passives_text [file join $folder timing.marks]
} -cleanup {
    interp delete $child
    file delete -force $folder
} -result "rhigh 1.000 2.000 3.910 2.500\n"

test layout-passives-rhigh-mixed "an rppd unit in an rhigh chain stops the chain" -setup {
    set child [layout_interp]
    stub_rhigh $child
    stub_divider $child
    stub_rhigh_chain $child
} -body {
    $child eval {
        dict set devices XRH3 [unit n2 n3 rppd]
        layout::resistor_chain rt rhigh VSS $devices $series west
    }
} -cleanup {interp delete $child} -returnCodes error -result {XRH3 is a rppd, not a rhigh}

test layout-passives-rhigh-unknown "a chain of a kind the library does not draw stops before any unit is made" -setup {
    set child [layout_interp]
    stub_divider $child
    stub_rhigh_chain $child
} -body {
    $child eval {
        set devices [dict map {name device} $devices {dict set device model nokit}]
        list [catch {layout::resistor_chain rt nokit VSS $devices $series west} message] $message [recorded makecell]
    }
} -cleanup {interp delete $child} -result {1 {nokit: no such resistor kind, the library draws rppd, rhigh} {}}

# capacitors

test layout-passives-capacitor-shapes "a capacitor's box and plates, centred on the origin, made once" -setup {
    set child [layout_interp]
    stub_cmim $child
} -body {
    set shape [$child eval {
        layout::capacitor_shapes 18.000 18.000
        layout::capacitor_shapes 18.000 18.000
    }]
    list [dict get $shape cell] [fixed [dict get $shape bbox]] \
        [fixed [dict get $shape bottom]] [fixed [dict get $shape top]] [$child eval {recorded makecell}]
} -cleanup {interp delete $child} -result {stub_finger {-9.600 -9.600 9.600 9.600} {-9.600 -9.600 9.600 9.600} {-8.800 -8.800 8.800 8.800} {{sg13g2::cap_cmim w 18.000 l 18.000 nx 1 ny 1 dummy 0 doports 0}}}

test layout-passives-place-capacitor "a capacitor is placed by its centre and returns its plates in cell coordinates" -setup {
    set child [layout_interp]
    stub_cmim $child
} -body {
    $child eval {
        set plates [layout::place_capacitor XC1 18.000 18.000 30 20]
        list [recorded gencell] [dict get $::parameters XC1] $plates
    }
} -cleanup {interp delete $child} -result {{{sg13g2::cap_cmim XC1 20.400 10.400 20.400 10.400}} {w 18.000 l 18.000 nx 1 ny 1 dummy 0 doports 0} {bbox {20.400 10.400 39.600 29.600} bottom {20.400 10.400 39.600 29.600} top {21.200 11.200 38.800 28.800}}}

test layout-passives-array-row "two units side by side: one Metal5 plate and one TopMetal1 strap" -setup {
    set child [layout_interp]
    stub_cmim $child
} -body {
    $child eval {
        set array [layout::capacitor_array C 18.000 18.000 2 1 0 0]
        list [recorded gencell] [lmap unit [dict get $array units] {dict get $unit top}] \
            [dict get $array bottom] [recorded paint]
    }
} -cleanup {interp delete $child} -result {{{sg13g2::cap_cmim C_0_0 0.000 0.000 0.000 0.000} {sg13g2::cap_cmim C_1_0 19.240 0.000 19.240 0.000}} {{0.800 0.800 18.400 18.400} {20.040 0.800 37.640 18.400}} {0.000 0.000 38.440 19.200} {{m5 0.000 0.000 38.440 19.200} {m6 18.400 8.780 20.040 10.420}}}

test layout-passives-array-column "two units stacked, from a lower left away from the origin" -setup {
    set child [layout_interp]
    stub_cmim $child
} -body {
    $child eval {
        set array [layout::capacitor_array C 18.000 18.000 1 2 1 2]
        list [recorded gencell] [lmap unit [dict get $array units] {dict get $unit top}] [recorded paint]
    }
} -cleanup {interp delete $child} -result {{{sg13g2::cap_cmim C_0_0 1.000 2.000 1.000 2.000} {sg13g2::cap_cmim C_0_1 1.000 21.240 1.000 21.240}} {{1.800 2.800 19.400 20.400} {1.800 22.040 19.400 39.640}} {{m5 1.000 2.000 20.200 40.440} {m6 9.780 20.400 11.420 22.040}}}

test layout-passives-array-square "two by two: straps between neighbours only, none across the diagonal" -setup {
    set child [layout_interp]
    stub_cmim $child
} -body {
    $child eval {
        set array [layout::capacitor_array C 18.000 18.000 2 2 0 0]
        list [lmap call [recorded gencell] {lrange $call 1 3}] [dict get $array bottom] [recorded paint]
    }
} -cleanup {interp delete $child} -result {{{C_0_0 0.000 0.000} {C_1_0 19.240 0.000} {C_0_1 0.000 19.240} {C_1_1 19.240 19.240}} {0.000 0.000 38.440 38.440} {{m5 0.000 0.000 38.440 38.440} {m6 18.400 8.780 20.040 10.420} {m6 8.780 18.400 10.420 20.040} {m6 28.020 18.400 29.660 20.040} {m6 18.400 28.020 20.040 29.660}}}

test layout-passives-array-empty "an array of no columns stops the layout" -setup {
    set child [layout_interp]
    stub_cmim $child
} -body {
    $child eval {layout::capacitor_array C 18.000 18.000 0 1 0 0}
} -cleanup {interp delete $child} -returnCodes error -result {C: 0 by 1 units}

# marks for KLayout

test layout-passives-write-marks "one line for each strip, to three decimals" -setup {
    set child [layout_interp]
    set folder [passives_folder]
} -body {
    $child eval [list set path [file join $folder cell.marks]]
    $child eval {
        set layout::marks {{rppd 1 2 85.86 2.5} {rppd 1 2.98 85.8604 3.4996}}
        layout::write_marks $path
    }
    passives_text [file join $folder cell.marks]
} -cleanup {
    interp delete $child
    file delete -force $folder
} -result "rppd 1.000 2.000 85.860 2.500\nrppd 1.000 2.980 85.860 3.500\n"

test layout-passives-no-marks "a cell without resistors writes no marks and runs no KLayout" -setup {
    set child [layout_interp]
    set folder [passives_folder]
} -body {
    $child eval [list layout::add_marks [file join $folder comparator_h]]
    list [$child eval {recorded exec}] [glob -nocomplain -directory $folder *]
} -cleanup {
    interp delete $child
    file delete -force $folder
} -result {{} {}}

test layout-passives-add-marks "a cell with resistors writes its marks and runs marks.py once on its GDS" -setup {
    set child [layout_interp]
    stub_rppd $child
    set folder [passives_folder]
} -body {
    $child eval {layout::place_resistor XR1 rppd 0.500 84.000 0 0}
    $child eval [list layout::add_marks [file join $folder bias]]
    set runs [$child eval {recorded exec}]
    list [string map [list $::root/ "" $folder/ ""] $runs] [passives_text [file join $folder bias.marks]]
} -cleanup {
    interp delete $child
    file delete -force $folder
} -result {{{klayout -b -r layout/marks.py -rd gds=bias.gds -rd marks=bias.marks >@ stdout 2>@ stderr}} {rppd 0.000 0.000 84.860 0.500
}}

# netlists with passives

test layout-passives-read "resistors keep both ends and their substrate, a capacitor its plates, a transistor its terminals" -body {
    set devices [passives_read parts cell]
    set transistor [dict get $devices XM1]
    list [dict get $devices XR1] [dict get $devices XR2] [dict get $devices XC1] \
        [dict map {key value} $transistor {
            if {$key in {w l}} {format %.2f $value} else {set value}
        }]
} -result {{model rppd nets {A B} w 0.500 l 84.000 bulk VSS} {model rhigh nets {B VSS} w 1.000 l 10.000 bulk VSS} {model cap_cmim nets {A VSS} w 18.000 l 18.000} {model sg13_hv_nmos drain B gate A source VSS bulk VSS w 2.00 l 1.00 ng 2 m 1}}

test layout-passives-read-multiplier "a resistor with m=2 stops the layout and asks for two instances" -body {
    passives_read multiplier cell
} -returnCodes error -result {XR1: m=2 is not drawn, repeat the instance}

test layout-passives-read-two-ends "a resistor without its substrate terminal stops the layout" -body {
    passives_read two_ends cell
} -returnCodes error -result {XR1: expected 3 terminals, found 'A B'}

test layout-passives-read-three-plates "a capacitor with three terminals stops the layout" -body {
    passives_read three_plates cell
} -returnCodes error -result {XC1: expected 2 terminals, found 'A B VSS'}

test layout-passives-read-no-length "a resistor with no l stops the layout" -body {
    passives_read no_length cell
} -returnCodes error -result {XR1 has no l}

# centroid rows

test layout-passives-centroid "one finger of XM1 between two halves of XM2's four" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        set devices [dict create \
            XM1 [device sg13_hv_nmos VBN VBN VSS 1 4] \
            XM2 [device sg13_hv_nmos x VBN s 4 4 4]]
        set row [layout::centroid_row pair nmos VSS $devices XM1 XM2]
        list [insts $row] [lindex [dict get $row slots] 0] [lindex [dict get $row slots] end]
    }
} -cleanup {interp delete $child} -result {{pair_dummy_west XM2_0 XM2_1 XM1_0 XM2_2 XM2_3 pair_dummy_east} {inst pair_dummy_west model sg13_hv_nmos w 1.00 l 4.00 gate VSS drain VSS source VSS} {inst pair_dummy_east model sg13_hv_nmos w 1.00 l 4.00 gate VSS drain VSS source VSS}}

test layout-passives-centroid-even "two fingers around two" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        set devices [dict create \
            XA [device sg13_hv_nmos n1 INP tail 4 1 2] \
            XB [device sg13_hv_nmos n2 INN tail 4 1 2]]
        insts [layout::centroid_row pair nmos VSS $devices XA XB]
    }
} -cleanup {interp delete $child} -result {pair_dummy_west XB_0 XA_0 XA_1 XB_1 pair_dummy_east}

test layout-passives-centroid-odd "an outer device with an odd finger count stops the row" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        set devices [dict create \
            XA [device sg13_hv_nmos n1 INP tail 2 1 2] \
            XB [device sg13_hv_nmos n2 INN tail 3 1 3]]
        layout::centroid_row pair nmos VSS $devices XA XB
    }
} -cleanup {interp delete $child} -returnCodes error -result {XB has 3 fingers, which do not split evenly around XA}

test layout-passives-centroid-swapped "the device named first goes in the centre" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        set devices [dict create \
            XA [device sg13_hv_nmos n1 INP tail 2 1 2] \
            XB [device sg13_hv_nmos n2 INN tail 4 1 4]]
        list [insts [layout::centroid_row pair nmos VSS $devices XA XB]] \
            [insts [layout::centroid_row pair nmos VSS $devices XB XA]]
    }
} -cleanup {interp delete $child} -result {{pair_dummy_west XB_0 XB_1 XA_0 XA_1 XB_2 XB_3 pair_dummy_east} {pair_dummy_west XA_0 XB_0 XB_1 XB_2 XB_3 XA_1 pair_dummy_east}}

# rows aligned west

# a two-finger NMOS row 4.3 um wide and a one-finger PMOS row 1.9 um wide
proc passives_rows {child} {
    $child eval {
        set devices [dict create \
            XA [device sg13_hv_nmos n1 INP tail 2 1] \
            XB [device sg13_hv_nmos n2 INN tail 2 1] \
            XP [device sg13_hv_pmos out n1 VDD 2 1]]
        set wide [layout::plan_row [layout::plain_row wide nmos VSS $devices {XA XB}]]
        set narrow [layout::plan_row [layout::plain_row narrow pmos VDD $devices XP]]
    }
}

proc passives_placed {rows} {
    lmap row $rows {
        list [dict get $row name] [fixed [dict get $row ring]] [dict get $row dx] [dict get $row dy]
    }
}

test layout-passives-west-wide-first "rows aligned west keep their own ring widths, wide row below" -setup {
    set child [layout_interp_fake]
    passives_rows $child
} -body {
    passives_placed [$child eval {layout::stack_rows [list $wide $narrow] west}]
} -cleanup {interp delete $child} -result {{wide {0.000 0.000 5.900 6.980} 0.800 4.520} {narrow {0.000 8.980 3.500 13.980} 0.800 12.180}}

test layout-passives-west-narrow-first "rows aligned west, narrow row below" -setup {
    set child [layout_interp_fake]
    passives_rows $child
} -body {
    passives_placed [$child eval {layout::stack_rows [list $narrow $wide] west}]
} -cleanup {interp delete $child} -result {{narrow {0.000 0.000 3.500 5.000} 0.800 3.200} {wide {0.000 7.000 5.900 13.980} 0.800 11.520}}

test layout-passives-align-unknown "rows align centre or west only" -setup {
    set child [layout_interp_fake]
    passives_rows $child
} -body {
    $child eval {layout::stack_rows [list $wide $narrow] east}
} -cleanup {interp delete $child} -returnCodes error -result {align must be centre or west, not east}

test layout-passives-draw-stack "a drawn stack names the first row on each rail" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        set devices [dict create \
            XA [device sg13_hv_nmos n1 INP tail 2 1] \
            XB [device sg13_hv_nmos n2 INN tail 2 1] \
            XC [device sg13_hv_nmos tail VBN VSS 2 1] \
            XP [device sg13_hv_pmos out n1 VDD 2 1]]
        set drawn [layout::draw_stack [list \
            [layout::plain_row pair nmos VSS $devices {XA XB}] \
            [layout::plain_row sink nmos VSS $devices XC] \
            [layout::plain_row load pmos VDD $devices XP]] {pair ptap sink ptap load ntap} west]
        list [dict keys $drawn] [dict get $drawn rails] \
            [dict map {name ring} [dict get $drawn rings] {list [lindex $ring 0] [lindex $ring 2]}]
    }
} -cleanup {interp delete $child} -result {{rows spines rings rails} {VSS pair VDD load} {pair {0.000 5.900} sink {0.000 3.500} load {0.000 3.500}}}

# rail straps

test layout-passives-strap-north "a north strap grows up from the ring's centre line, with its port in the middle" -setup {
    set child [layout_interp]
} -body {
    $child eval {
        layout::edge_strap VDD m1 0.000 20.000 30.000 north
        list [recorded paint] [recorded label] [recorded port]
    }
} -cleanup {interp delete $child} -result {{{m1 0.000 29.850 20.000 30.850}} {{VDD m1 9.900 30.250 10.100 30.450}} make}

test layout-passives-strap-south "a south strap grows down" -setup {
    set child [layout_interp]
} -body {
    $child eval {
        layout::edge_strap VSS m1 0.000 20.000 -2.000 south
        list [recorded paint] [recorded label] [recorded port]
    }
} -cleanup {interp delete $child} -result {{{m1 0.000 -2.850 20.000 -1.850}} {{VSS m1 9.900 -2.450 10.100 -2.250}} make}

test layout-passives-strap-side "a strap on the east side stops the layout" -setup {
    set child [layout_interp]
} -body {
    $child eval {layout::edge_strap VDD m1 0 20 30 east}
} -cleanup {interp delete $child} -returnCodes error -result {a strap runs along the north or south side, not east}

test layout-passives-chain-lengths "units of unequal length stop the chain, in either order" -setup {
    set child [layout_interp]
    stub_divider $child
} -body {
    $child eval {
        dict set devices XR1 [dict create model rppd nets {r1 s} bulk VSS w 0.500 l 42.000]
        list [catch {layout::resistor_chain r rppd VSS $devices {XR2 XR1} west} first] $first \
            [catch {layout::resistor_chain r rppd VSS $devices {XR1 XR2} west} second] $second
    }
} -cleanup {interp delete $child} -result {1 {XR1 is 42.000 um long and XR2 84.000 um, and a serpentine needs units of one length} 1 {XR2 is 84.000 um long and XR1 42.000 um, and a serpentine needs units of one length}}

test layout-passives-marks-failed "a failed marks.py run removes the GDS and stops the cell" -setup {
    set child [layout_interp]
    stub_rppd $child
    set folder [passives_folder]
    set channel [open [file join $folder bias.gds] w]
    puts $channel unmarked
    close $channel
} -body {
    $child eval {proc exec {args} {error "error: marks.py: no such file"}}
    $child eval {layout::place_resistor XR1 rppd 0.500 84.000 0 0}
    set code [catch {$child eval [list layout::add_marks [file join $folder bias]]} message]
    list $code [string map [list $folder/ ""] $message] [file exists [file join $folder bias.gds]]
} -cleanup {
    interp delete $child
    file delete -force $folder
} -result {1 {marks.py failed on bias.gds: error: marks.py: no such file} 0}

# generator limits

test layout-passives-body-short "a body shorter than the unit's length stops the layout" -setup {
    set child [layout_interp]
    stub_rppd $child
} -body {
    $child eval {layout::resistor_shapes rppd 0.500 84.020}
} -cleanup {interp delete $child} -returnCodes error -result {rppd of 0.500 by 84.020 um: the generator's pres body spans 84.000 um}

test layout-passives-body-within "a body within 0.01 um of the unit's length is read" -setup {
    set child [layout_interp]
    stub_rppd $child
} -body {
    $child eval {dict get [layout::resistor_shapes rppd 0.500 84.005] size}
} -cleanup {interp delete $child} -result {84.860 0.500}

test layout-passives-capacitor-limit "a cap_cmim side just over 30 um is refused before the generator runs" -setup {
    set child [layout_interp]
    stub_cmim $child
} -body {
    list [catch {$child eval {layout::capacitor_shapes 18.000 30.005}} message] $message [$child eval {recorded makecell}]
} -cleanup {interp delete $child} -result {1 {cap_cmim of 18.000 by 30.005 um: the kit's Magic generator draws at most 30.0 um a side, so draw equal units in parallel} {}}

test layout-passives-capacitor-at-limit "a cap_cmim of 30 um a side goes to the generator" -setup {
    set child [layout_interp]
    stub_cmim $child
} -body {
    $child eval {
        layout::capacitor_shapes 30.000 18.000
        llength [recorded makecell]
    }
} -cleanup {interp delete $child} -result 1
