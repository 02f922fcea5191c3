# The timing dc study on stand-in timing cells of known resistances, with the divider's
# unequal segments and R_T's share after t8 in both orders.

proc timing_dc {name} {
    lassign [run_bench timing_dc [file join $::root tests cases $name.spice] study] figures output status
    list [lmap name {r_t_kohm divider_kohm vh_ratio vl_ratio rhigh_share_pct} {
        if {[dict exists $figures $name]} {format %.4f [dict get $figures $name]} else {string cat none}
    }] $status
}

test timing-dc-standin "R_T, divider and taps of a divider heavier at the top" -body {
    timing_dc timing_dc_standin
} -result {{300.0000 300.0000 0.6333 0.3000 10.0000} 0}

test timing-dc-reversed "the same divider turned round" -body {
    timing_dc timing_dc_reversed
} -result {{300.0000 300.0000 0.7000 0.3667 5.0000} 0}

test timing-dc-no-cell "cells without a timing cell give no figures and a non-zero exit" -body {
    timing_dc osc_standin
} -result {{none none none none none} 1}

test timing-dc-no-t8 "an R_T without the node t8 gives no share, and ngspice reports the error that voids the run" -body {
    lassign [run_bench timing_dc [file join $::root tests cases timing_dc_no_t8.spice] study] figures output
    list [dict exists $figures rhigh_share_pct] [regexp {Error: RHS "100\*v\(xtiming.t8\)/v\(drv\)" invalid} $output]
} -result {0 1}
