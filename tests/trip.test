package require nersize

# stand-in figures of one run
proc trip_figures {level_a level_b {high ""}} {
    set figures [dict create trip_ramp_a 1.0 trip_level_a $level_a trip_ramp_b 1.0 trip_level_b $level_b]
    if {$high ne ""} {dict set figures high_level $high}
    return $figures
}

proc trip_ending {output figures} {
    if {[catch {::nersize::check::ending xcmp_l $output slow_cold $figures} message]} {
        return "fail: $message"
    }
    return pass
}

# ends of the final bracket
test trip-band-step "both ends within the band with a step of 0.01 pass" -body {
    list [trip_ending trip [trip_figures 0.505 0.495]] [trip_ending trip [trip_figures 0.495 0.505]]
} -result {pass pass}

test trip-step-wide "steps of 0.03, 0.021 and 0.53 fail, naming comparator, output and corner" -body {
    list [trip_ending trip [trip_figures 0.515 0.485]] [trip_ending trip [trip_figures 0.511 0.490]] \
        [trip_ending trip [trip_figures 0.53 0.0]]
} -result [list \
    {fail: xcmp_l, output trip, at slow_cold: convergence error, the search ends at levels 0.515 and 0.485 of the supply, a step of 0.030 over 0.02} \
    {fail: xcmp_l, output trip, at slow_cold: convergence error, the search ends at levels 0.511 and 0.490 of the supply, a step of 0.021 over 0.02} \
    {fail: xcmp_l, output trip, at slow_cold: convergence error, the search ends at levels 0.530 and 0.000 of the supply, outside 0.45 to 0.55}]

test trip-band-edges "levels of 0.44, 0.449, 0.551 and 0.56 fail, 0.46 and 0.54 pass" -body {
    lmap level {0.44 0.449 0.46 0.54 0.551 0.56} {
        lindex [trip_ending trip [trip_figures $level $level]] 0
    }
} -result {fail: fail: pass pass fail: fail:}

test trip-band-one-end "one end outside the band fails in either order" -body {
    list [lindex [trip_ending trip [trip_figures 0.46 0.449]] 0] [lindex [trip_ending trip [trip_figures 0.449 0.46]] 0]
} -result {fail: fail:}

test trip-output-high "an output-high run passes at 0.91 and fails at 0.89, whatever its bracket" -body {
    list [trip_ending high [trip_figures 0.9 0.1 0.91]] [trip_ending high [trip_figures 0.5 0.5 0.89]]
} -result {pass {fail: xcmp_l, output high, at slow_cold: convergence error, the output reads 0.890 of the supply 20 mV past the trip point, below 0.9}}

# run output
proc trip_output {lines} {
    return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n[join $lines \n]\nngspice-45 done\n"
}

test trip-fallback-line "a log that shows the transient-op fallback fails" -body {
    ::nersize::pool::figures run.sp [trip_output {
        {Note: Transient op started} {Note: Transient op finished successfully}
        {trip_level_a = 5.01e-01} {trip_level_b = 4.99e-01}
    }] {trip_level_a trip_level_b} $::nersize::check::refused
} -returnCodes error -result {run.sp: an op converged only through the transient-op fallback ('Note: Transient op started')}

test trip-level-missing "a run without its trip_level_b line fails" -body {
    ::nersize::pool::figures run.sp [trip_output {{trip_level_a = 5.01e-01}}] \
        {trip_level_a trip_level_b} $::nersize::check::refused
} -returnCodes error -result {run.sp: no figure trip_level_b in the output}

test trip-level-garbled "a garbled trip_level line fails" -body {
    lmap value {5.0x1e-01 nan 0.5.1} {
        catch {::nersize::pool::figures run.sp [trip_output [list {trip_level_a = 5.01e-01} "trip_level_b = $value"]] \
            {trip_level_a trip_level_b} $::nersize::check::refused}
    }
} -result {1 1 1}

test trip-level-clean "a clean log gives both levels" -body {
    ::nersize::pool::figures run.sp [trip_output {{trip_level_a = 5.01e-01} {trip_level_b = 4.99e-01}}] \
        {trip_level_a trip_level_b} $::nersize::check::refused
} -result {trip_level_a 0.501 trip_level_b 0.499}

test trip-fallback-pool "a run through the pool that prints the fallback note fails, with its deck named" -setup {
    set folder [file join $::root build tests trip fallback]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $::root tests cases trip_fallback.sp]]
    set text [read $channel]
    close $channel
} -body {
    ::nersize::pool::run fallback [list [dict create name fallback deck $text \
        figures {trip_level_a trip_level_b} refuse $::nersize::check::refused]] \
        -build [file dirname $folder] -cache [file join $folder cache]
} -returnCodes error -match glob -result {fallback: 1 of 1 runs failed
*fallback.sp: an op converged only through the transient-op fallback ('Note: Transient op started')}

test trip-refuse-odd "a refuse list that is not made of pairs is refused before any run" -body {
    ::nersize::pool::run odd [list [dict create name odd deck "* odd\n.end\n" figures {} refuse {one}]] \
        -build [file join $::root build tests trip] -cache [file join $::root build tests trip odd cache]
} -returnCodes error -result {run odd: refuse is not a list of pattern and reason pairs}

# margin at the worse end
proc trip_margin_figures {drain_a drain_b} {
    dict create vd_1_a $drain_a vg_1_a 1.0 vs_1_a 0 vb_1_a 0 vdss_1_a 0.2 vds_model_1_a $drain_a \
        vd_1_b $drain_b vg_1_b 1.0 vs_1_b 0 vb_1_b 0 vdss_1_b 0.2 vds_model_1_b $drain_b
}

test trip-margin-worse-end "the margin is taken at the end where it is least, in either order" -body {
    lmap pair {{0.5 0.6} {0.6 0.5}} {
        set least [::nersize::check::end_margin sg13_hv_nmos 1 trip [trip_margin_figures {*}$pair]]
        format "%s %.3f %s" [dict get $least end] [dict get $least margin] [lindex [dict get $least terminals] 0]
    }
} -result {{a 0.300 0.5} {b 0.300 0.5}}

test trip-margin-node "a V_DS that the model does not see at one end is an error" -body {
    set figures [trip_margin_figures 0.5 0.6]
    dict set figures vds_model_1_b 0.9
    ::nersize::check::end_margin sg13_hv_nmos 1 trip $figures
} -returnCodes error -result {V_DS from the nodes is 0.6 V, the model's is 0.9 V}

# the bench on stand-in cells
proc trip_standin {cells drive} {
    set folder [file join $::root build tests trip [file rootname [file tail $cells]]-$drive]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $::root blocks rc_oscillator benches trip.sp]]
    gets $channel
    set bench [read $channel]
    close $channel
    set deck [join [list "* trip bench on [file tail $cells]" ".lib cornerMOShv.lib mos_tt" ".param vdd=3.3" \
        ".include [file normalize $cells]" .control "set trip_output = out" "set trip_drive = $drive" \
        "save all" .endc $bench .end] \n]
    set figures {trip_ramp_a trip_level_a trip_ramp_b trip_level_b trip_sweeps}
    if {$drive} {lappend figures high_level}
    set results [::nersize::pool::run trip-standin [list [dict create name standin deck $deck \
        figures $figures refuse $::nersize::check::refused]] -build $folder -cache [file join $folder cache]]
    return [dict get $results standin]
}

test trip-standin-inverter "three inverters' crossing ends within the band, at the ramp where it sits at mid-rail" -body {
    set figures [trip_standin [file join $::root tests cases trip_inverter.spice] 0]
    list [trip_ending trip $figures] [expr {[dict get $figures trip_ramp_a] < [dict get $figures trip_ramp_b]}] \
        [expr {[dict get $figures trip_ramp_a] > 1.0 && [dict get $figures trip_ramp_a] < 2.3}]
} -result {pass 1 1}

test trip-standin-inverter-high "three inverters' output-high point reaches the rail" -body {
    set figures [trip_standin [file join $::root tests cases trip_inverter.spice] 1]
    list [trip_ending high $figures] [expr {[dict get $figures high_level] > 0.99}]
} -result {pass 1}

test trip-standin-buffer "two inverters, high at the top of the ramp, are searched from the top and end within the band" -body {
    set trip [trip_standin [file join $::root tests cases trip_buffer.spice] 0]
    set high [trip_standin [file join $::root tests cases trip_buffer.spice] 1]
    list [trip_ending trip $trip] [expr {[dict get $trip trip_ramp_a] > [dict get $trip trip_ramp_b]}] \
        [trip_ending high $high]
} -result {pass 1 pass}

test trip-standin-second "the trip point of three inverters agrees within 0.1 mV with a plain dc sweep's measure" -setup {
    set folder [file join $::root build tests trip sweep]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $::root tests cases trip_sweep.sp]]
    set text [string map [list ".include trip_inverter.spice" \
        ".include [file join $::root tests cases trip_inverter.spice]"] [read $channel]]
    close $channel
} -body {
    set sweep [::nersize::pool::run trip-sweep [list [dict create name sweep deck $text figures crossing]] \
        -build $folder -cache [file join $folder cache]]
    set trip [trip_standin [file join $::root tests cases trip_inverter.spice] 0]
    set middle [expr {([dict get $trip trip_ramp_a] + [dict get $trip trip_ramp_b]) / 2}]
    expr {abs($middle - [dict get $sweep sweep crossing]) < 1e-4}
} -result 1

test trip-standin-schmitt "a Schmitt trigger, bistable near its threshold, stops the search with an error" -body {
    set status [catch {trip_standin [file join $::root tests cases trip_schmitt.spice] 0} message]
    set channel [open [file join $::root build tests trip trip_schmitt-0 trip-standin w1 standin.out]]
    set log [read $channel]
    close $channel
    list $status [string match "*ngspice exited with status 1*" $message] \
        [regexp -line {^error: sweep [2-6] of out starts below mid-rail$} $log]
} -result {1 1 1}
