package require nersize

# stand-in figures of one run
proc trip_figures {level_a level_b {high ""}} {
    set figures [dict create trip_ramp_a 1.6521334 trip_level_a $level_a trip_ramp_b 1.6521317 trip_level_b $level_b \
        trip_sweeps 6.0]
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

test trip-step-wide "steps of 0.03, 0.021 and 0.53 leave the trip unresolved, naming the run and its last bracket" -body {
    list [trip_ending trip [trip_figures 0.515 0.485]] [trip_ending trip [trip_figures 0.511 0.490]] \
        [trip_ending trip [trip_figures 0.53 0.0]]
} -result [list \
    {fail: xcmp_l, output trip, at slow_cold: unresolved trip, the search ends between 1.652133 V (0.515) and 1.652132 V (0.485) after 6 sweeps, a step of 0.030 over 0.02} \
    {fail: xcmp_l, output trip, at slow_cold: unresolved trip, the search ends between 1.652133 V (0.511) and 1.652132 V (0.490) after 6 sweeps, a step of 0.021 over 0.02} \
    {fail: xcmp_l, output trip, at slow_cold: unresolved trip, the search ends between 1.652133 V (0.530) and 1.652132 V (0.000) after 6 sweeps, outside 0.45 to 0.55 of the supply}]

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
proc trip_standin {cells drive {settings {}}} {
    set tag [string map {" " "" = _ - m . p} [join $settings _]]
    set folder [file join $::root build tests trip [file rootname [file tail $cells]]-$drive$tag]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $::root blocks rc_oscillator benches trip.sp]]
    gets $channel
    set bench [read $channel]
    close $channel
    set control [list .control "set trip_output = out" "set trip_drive = $drive"]
    foreach {name value} $settings {lappend control "set $name = $value"}
    set deck [join [list "* trip bench on [file tail $cells]" ".lib cornerMOShv.lib mos_tt" ".param vdd=3.3" \
        ".include [file normalize $cells]" {*}$control "save all" .endc $bench .end] \n]
    set figures {trip_ramp_a trip_level_a trip_ramp_b trip_level_b trip_sweeps trip_misses trip_backs}
    if {$drive} {lappend figures high_level}
    set results [::nersize::pool::run trip-standin [list [dict create name standin deck $deck \
        figures $figures refuse $::nersize::check::refused]] -build $folder -cache [file join $folder cache]]
    set channel [open [file join $folder trip-standin w1 standin.out]]
    set ::trip_log [read $channel]
    close $channel
    return [dict get $results standin]
}

# A chain of hv inverters from ramp to out, written at run time
proc trip_chain {count} {
    set lines [list "* trip: $count hv inverters in a row"]
    set input ramp
    for {set stage 1} {$stage <= $count} {incr stage} {
        set output [expr {$stage == $count ? "out" : "n$stage"}]
        lappend lines "xp$stage $output $input vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1" \
            "xn$stage $output $input 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1"
        set input $output
    }
    set path [file join $::root build tests trip chain$count.spice]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc trip_count {figures name} {
    expr {int([dict get $figures $name])}
}

test trip-standin-inverter "three inverters' crossing ends within the band, at the ramp where it sits at mid-rail" -body {
    set figures [trip_standin [file join $::root tests cases trip_inverter.spice] 0]
    list [trip_ending trip $figures] [expr {[dict get $figures trip_ramp_a] < [dict get $figures trip_ramp_b]}] \
        [expr {[dict get $figures trip_ramp_a] > 1.0 && [dict get $figures trip_ramp_a] < 2.3}] \
        [trip_count $figures trip_sweeps] [trip_count $figures trip_misses] [trip_count $figures trip_backs]
} -result {pass 1 1 3 0 0}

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

# A negative extra ends each refining sweep short of the crossing.
test trip-standin-miss "three inverters with the extra at -0.5 miss, and the sweep run again finds the crossing within the band" -body {
    set figures [trip_standin [file join $::root tests cases trip_inverter.spice] 0 {trip_extra -0.5}]
    list [trip_ending trip $figures] [expr {[trip_count $figures trip_misses] >= 1}] \
        [regexp -line {^sweep 2 of out has no point below mid-rail$} $::trip_log] \
        [expr {[trip_count $figures trip_sweeps] <= 10}]
} -result {pass 1 1 1}

test trip-standin-sweep-cap "three inverters are resolved with the sweeps capped at 2 and unresolved at 1" -body {
    set two [trip_standin [file join $::root tests cases trip_inverter.spice] 0 {trip_sweep_cap 2}]
    set one [trip_standin [file join $::root tests cases trip_inverter.spice] 0 {trip_sweep_cap 1}]
    list [trip_ending trip $two] [trip_count $two trip_sweeps] \
        [string match "fail: *unresolved trip*after 1 sweeps*" [trip_ending trip $one]] [trip_count $one trip_sweeps]
} -result {pass 2 1 1}

test trip-standin-floor "a floor just above the third sweep's span ends three inverters' search after two sweeps, and one just below lets it run" -body {
    trip_standin [file join $::root tests cases trip_inverter.spice] 0
    if {![regexp -line {^sweep 3 of out from \S+ V over (\S+) V$} $::trip_log -> span]} {error "no third sweep in the log"}
    set above [trip_standin [file join $::root tests cases trip_inverter.spice] 0 [list trip_floor [expr {1.001 * $span / 3.3}]]]
    set above_log $::trip_log
    set below [trip_standin [file join $::root tests cases trip_inverter.spice] 0 [list trip_floor [expr {0.999 * $span / 3.3}]]]
    list [trip_count $above trip_sweeps] [string match "*narrower than the ramp's resolution*" $above_log] \
        [trip_count $below trip_sweeps] [string match "*narrower than the ramp's resolution*" $::trip_log] \
        [trip_ending trip $below]
} -result {2 1 3 0 pass}

test trip-standin-five "five inverters resolve, with every sweep wider than the ramp's resolution" -body {
    set figures [trip_standin [trip_chain 5] 0]
    list [trip_ending trip $figures] [trip_count $figures trip_sweeps] \
        [string match "*narrower than the ramp's resolution*" $::trip_log]
} -result {pass 4 0}

test trip-standin-nine "nine inverters end unresolved with their bracket where the next sweep would fall below the ramp's resolution" -body {
    set figures [trip_standin [trip_chain 9] 0]
    list [string match "fail: xcmp_l, output trip, at slow_cold: unresolved trip, the search ends between * V (1.000) and * V (0.000) after 4 sweeps*" \
            [trip_ending trip $figures]] \
        [regexp -line {^the next sweep of out would be narrower than the ramp's resolution$} $::trip_log]
} -result {1 1}

test trip-standin-fifteen "fifteen inverters end unresolved and are reported, not stopped" -body {
    set figures [trip_standin [trip_chain 15] 0]
    list [string match "fail: *unresolved trip, the search ends between * V (1.000) and * V (*0.000) after * sweeps*" \
        [trip_ending trip $figures]] [expr {[trip_count $figures trip_sweeps] <= 10}]
} -result {1 1}

# The fresh op anywhere in the trigger's window lands on the low branch, so
# every step back starts low as well.
test trip-standin-schmitt "a Schmitt trigger, bistable near its threshold, steps back three times and ends unresolved" -body {
    set figures [trip_standin [file join $::root tests cases trip_schmitt.spice] 0]
    list [string match "fail: *unresolved trip*after 5 sweeps*" [trip_ending trip $figures]] \
        [trip_count $figures trip_backs] [llength [regexp -all -line -inline {^sweep [2-5] of out starts below mid-rail$} $::trip_log]]
} -result {1 4 4}

test trip-standin-back-cap "with the steps back capped at 2 the Schmitt trigger ends after 4 sweeps" -body {
    set figures [trip_standin [file join $::root tests cases trip_schmitt.spice] 0 {trip_back_cap 2}]
    list [string match "fail: *unresolved trip*after 4 sweeps*" [trip_ending trip $figures]] [trip_count $figures trip_backs]
} -result {1 3}
