# The timing dc study on stand-in timing cells of known resistances, with the divider's
# unequal segments in both orders.

proc timing_dc {name} {
    lassign [run_bench timing_dc [file join $::root tests cases $name.spice] study] figures output status
    list [lmap name {r_t_kohm divider_kohm vh_ratio vl_ratio} {
        if {[dict exists $figures $name]} {format %.4f [dict get $figures $name]} else {string cat none}
    }] $status
}

test timing-dc-standin "R_T, divider and taps of a divider heavier at the top" -body {
    timing_dc timing_dc_standin
} -result {{300.0000 300.0000 0.6333 0.3000} 0}

test timing-dc-reversed "the same divider turned round" -body {
    timing_dc timing_dc_reversed
} -result {{300.0000 300.0000 0.7000 0.3667} 0}

test timing-dc-no-cell "cells without a timing cell give no figures and a non-zero exit" -body {
    timing_dc osc_standin
} -result {{none none none none} 1}
