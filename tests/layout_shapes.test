# Rings, fingers and whole cells drawn against the recording stubs

test layout-ring-ntap "an n+ ring: its well, then diffusion, Metal1 and contact strips on the centre lines" -setup {
    set child [layout_interp]
} -body {
    $child eval {layout::tap_ring ntap {0 0 10 20}}
    $child eval {recorded paint}
} -cleanup {interp delete $child} -result {{nwell -0.820 -0.820 10.820 20.820} {hvnsd -0.200 -0.200 10.200 0.200} {hvnsd -0.200 19.800 10.200 20.200} {hvnsd -0.200 -0.200 0.200 20.200} {hvnsd 9.800 -0.200 10.200 20.200} {m1 -0.150 -0.150 10.150 0.150} {m1 -0.150 19.850 10.150 20.150} {m1 -0.150 -0.150 0.150 20.150} {m1 9.850 -0.150 10.150 20.150} {hvnsc -0.080 -0.080 10.080 0.080} {hvnsc -0.080 19.920 10.080 20.080} {hvnsc -0.080 -0.080 0.080 20.080} {hvnsc 9.920 -0.080 10.080 20.080}}

test layout-ring-ptap "a p+ ring has no well" -setup {
    set child [layout_interp]
} -body {
    $child eval {layout::tap_ring ptap {-1 2 3 4}}
    lmap shape [$child eval {recorded paint}] {lindex $shape 0}
} -cleanup {interp delete $child} -result {hvpsd hvpsd hvpsd hvpsd m1 m1 m1 m1 hvpsc hvpsc hvpsc hvpsc}

# a thick-oxide finger as Magic would hold it, with its kind's layers
proc stub_finger {child kind} {
    $child eval [list set kind $kind]
    $child eval {
        set ::cell_bbox {-0.5 -0.5 3.5 3}
        set ::shapes [list \
            [list hv${kind}diff 0 0 3 2] \
            [list hv${kind}dc 0.1 0.2 0.3 1.8] \
            [list hv${kind}dc 2.7 0.2 2.9 1.8] \
            [list hv${kind}fet 1 0 2 2] \
            {poly 1 -0.2 2 2.6} \
            {pc 1.2 2.2 1.8 2.5}]
    }
}

test layout-finger-nmos "a finger's drain and source are the contacts west and east of its gate" -setup {
    set child [layout_interp]
    stub_finger $child n
} -body {
    set shape [$child eval {layout::finger_shapes sg13_hv_nmos 2.00 1.00}]
    lmap key {bbox active gate poly_contact drain source} {dict get $shape $key}
} -cleanup {interp delete $child} -result {{-0.5 -0.5 3.5 3} {0 -0.2 3 2.6} {1 0 2 2} {1.2 2.2 1.8 2.5} {0.1 0.2 0.3 1.8} {2.7 0.2 2.9 1.8}}

test layout-finger-pmos "a PMOS finger is read from the PMOS layers" -setup {
    set child [layout_interp]
    stub_finger $child p
} -body {
    dict get [$child eval {layout::finger_shapes sg13_hv_pmos 2.00 1.00}] source
} -cleanup {interp delete $child} -result {2.7 0.2 2.9 1.8}

test layout-finger-once "each finger size is made once, and the top cell is loaded again after it" -setup {
    set child [layout_interp]
    stub_finger $child n
} -body {
    $child eval {
        set layout::top cell
        layout::finger_shapes sg13_hv_nmos 2.00 1.00
        layout::finger_shapes sg13_hv_nmos 2.00 1.00
        list [llength [recorded makecell]] [recorded load]
    }
} -cleanup {interp delete $child} -result {1 {stub_finger cell}}

test layout-finger-thin "a thin-oxide device stops the layout" -setup {
    set child [layout_interp]
} -body {
    $child eval {layout::finger_shapes sg13_lv_nmos 2.00 1.00}
} -cleanup {interp delete $child} -returnCodes error -result {sg13_lv_nmos: only the thick-oxide sg13_hv devices are drawn here}

test layout-place-finger "a placed finger has its active area's lower-left corner at the point asked for" -setup {
    set child [layout_interp]
    $child eval {
        proc layout::finger_shapes {model w l} {
            dict create bbox {-0.1 0.1 2 3} active {0.2 0.4 1.8 2.6}
        }
    }
} -body {
    $child eval {
        set moved [layout::place_finger XA_0 sg13_hv_nmos 2.00 1.00 5 7]
        list $moved [recorded gencell]
    }
} -cleanup {interp delete $child} -result {{4.800 6.600} {{sg13g2::sg13_hv_nmos XA_0 4.700 6.700 4.700 6.700}}}

test layout-draw-cell "a whole cell: fingers, rings, the four ports and a rail label on each ring kind" -setup {
    set child [layout_interp_fake]
} -body {
    $child eval {
        set devices [dict create \
            XA [device sg13_hv_nmos OUT INP VSS 2 1] \
            XB [device sg13_hv_nmos OUT INN VSS 2 1] \
            XP [device sg13_hv_pmos OUT VBN VDD 2 1]]
        set drawn [layout::draw_cell [list \
            [layout::matched_row pair nmos VSS $devices XA XB] \
            [layout::plain_row load pmos VDD $devices XP]] {pair ptap load ntap} {}]
        list [llength [recorded gencell]] \
            [lmap call [recorded label] {lrange $call 0 1}] \
            [llength [recorded port]] \
            [dict keys $drawn] [dict get $drawn spines] \
            [lmap call [recorded paint] {
                if {[lindex $call 0] ni {hvpsd hvnsd nwell}} continue
                lindex $call 0
            }]
    }
} -cleanup {interp delete $child} -result {5 {{INP m2} {INN m2} {OUT m3} {VBN m2} {VSS m1} {VDD m1}} 6 {rows spines rings} {OUT -0.750} {hvpsd hvpsd hvpsd hvpsd nwell hvnsd hvnsd hvnsd hvnsd}}

test layout-rail-label "a rail label sits on the ring's west side, half way up" -setup {
    set child [layout_interp]
} -body {
    $child eval {
        layout::rail_label VSS {-3 1 3 8}
        list [recorded label] [recorded port]
    }
} -cleanup {interp delete $child} -result {{{VSS m1 -3.100 4.400 -2.900 4.600}} make}

test layout-write-gds "the cell is written under its own name, with its size printed" -setup {
    set child [layout_interp]
    $child eval {
        set ::cell_bbox {-1 -2 9 18}
        rename puts tcl_puts
        proc puts {text} {lappend ::calls [list puts $text]}
    }
} -body {
    $child eval {layout::write_gds comparator_x}
    $child eval {list [recorded puts] [recorded gds]}
} -cleanup {interp delete $child} -result {{{{comparator_x: 10.00 x 20.00 um}}} {{write comparator_x}}}
