# The edges bench run on stand-in oscillators with known latch inputs and thresholds.

proc edges_case {name} {
    run_bench edges [file join $::root tests cases $name.spice]
}

test edges-runt "one runt on set counts as one extra edge, and the threshold errors keep their signs" -body {
    lassign [edges_case edges_standin] figures
    lmap name {out_edges extra_latch_edges vh_error_mv vl_error_mv} {format %.2f [dict get $figures $name]}
} -result {5.00 1.00 5.00 -3.00}

test edges-clean "clean latch inputs give no extra edge" -body {
    lassign [edges_case edges_clean] figures
    lmap name {out_edges extra_latch_edges} {format %.2f [dict get $figures $name]}
} -result {5.00 0.00}

test edges-stuck "an output that never toggles gives no figures and a non-zero exit" -body {
    lassign [edges_case edges_stuck] figures output status
    list [dict size $figures] $status [regexp -line {^error: OUT has no whole cycle} $output]
} -result {0 1 1}

test edges-aborted "a transient that stops early gives no figures and a non-zero exit" -body {
    lassign [run_bench edges [file join $::root tests cases osc_aborted.spice]] figures output status
    list [dict size $figures] $status [regexp -line {^error: the transient stopped} $output]
} -result {0 1 1}
