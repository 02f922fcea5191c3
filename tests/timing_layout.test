# The timing cell's layout study (blocks/rc_oscillator/study/timing_layout.tcl) on stand-in
# netlists and a small GDS written at run time. The sums are worked in the cases' comments.

source [file join $::root blocks rc_oscillator study timing_layout.tcl]

proc timing_layout_case {name} {
    file join $::root tests cases $name
}

proc timing_layout_folder {} {
    close [file tempfile path timing_layout_]
    file delete $path
    file mkdir $path
    return $path
}

proc timing_layout_gds {folder {missing ""}} {
    set gds [file join $folder cell.gds]
    exec klayout -b -r [timing_layout_case timing_layout_gds.py] -rd gds=$gds -rd missing=$missing
    return $gds
}

# status and output of the whole study, with the case's folder taken out of the message
proc timing_layout_run {folder extracted schematic gds} {
    set script [file join $::root blocks rc_oscillator study timing_layout.tcl]
    set status [catch {exec [info nameofexecutable] $script $extracted $schematic $gds \
        [file join $folder out] 2>@1} output]
    set output [regsub {\nchild process exited abnormally$} $output {}]
    list $status [string map [list $folder/ "" [file join $::root tests cases]/ ""] [string trim $output]]
}

proc timing_layout_fails {extracted} {
    set folder [timing_layout_folder]
    set result [timing_layout_run $folder [timing_layout_case $extracted] \
        [timing_layout_case timing_layout_schematic.spice] [file join $folder none.gds]]
    file delete -force $folder
    return $result
}

# Hand values

test timing-layout-hand "R_T split at t8 and the divider at its taps, summed by hand" -body {
    set paths [::timing_layout::paths [::bias_layout::circuit [timing_layout_case timing_layout_standin.spice] timing]]
    set hand [::timing_layout::hand $paths]
    set modelled [dict get $hand modelled]
    list [lmap key {timing rhigh divider below_vh below_vl} {
            lmap unit [dict get $paths $key] {dict get $unit name}
        }] \
        [format %.1f [dict get $modelled timing]] [format %.3f [dict get $modelled share]] \
        [format %.1f [dict get $modelled divider]] [format %.5f [dict get $modelled vh]] \
        [format %.5f [dict get $modelled vl]] [format %.1f [dict get $hand plain timing]]
} -result {{{X1 X2} X2 {X3 X4 X5} {X4 X5} X5} 12424.0 57.164 15966.0 0.66667 0.33333 11036.8}

test timing-layout-hand-schematic "the schematic's units keep their whole ends" -body {
    set hand [::timing_layout::hand [::timing_layout::paths \
        [::bias_layout::circuit [timing_layout_case timing_layout_schematic.spice] timing]]]
    list [format %.1f [dict get $hand modelled timing]] [format %.1f [dict get $hand modelled divider]]
} -result {12460.0 16020.0}

# The parts of a capacitance difference. The other net that takes the most is found whichever
# of the two sorts first.

proc timing_layout_parts {first second} {
    set extracted [dict create by [dict create VSS 1.0e-15 a $first b $second body 0.5e-15] floating body]
    set hand [dict create by [dict create VSS 800.0 a 100.0]]
    set parts [::timing_layout::parts $extracted $hand]
    lmap key {others largest most bodies rest} {
        set value [dict get $parts $key]
        if {$key ne "largest"} {set value [format %.2f $value]}
        set value
    }
}

test timing-layout-parts-first "a takes more than b" -body {
    timing_layout_parts 2.0e-15 1.0e-15
} -result {2.90 a 1.90 0.50 0.20}

test timing-layout-parts-second "b takes more than a" -body {
    timing_layout_parts 1.0e-15 2.0e-15
} -result {2.90 b 2.00 0.50 0.20}

# The tracer. VH's 10 um Metal5 plate lies under a MIM of 8 um and VDD's top plate. Only the
# strap's 1 by 2 um over the plate's margin couples, because the MIM shields the rest.

test timing-layout-tracer-mim "a bottom plate couples to the top plate's strap only" -setup {
    set folder [timing_layout_folder]
    set gds [timing_layout_gds $folder]
} -body {
    exec klayout -b -r [file join $::root blocks rc_oscillator study net_geometry.py] -rd gds=$gds -rd net=VH
} -cleanup {
    file delete -force $folder
} -result {net VH
layer Metal5 area=100.0000 perimeter=40.0000 open_area=100.0000 well_area=0.0000 well_perimeter=0.0000 device_area=0.0000
overlap above Metal5 TopMetal1 VDD 2.0000}

# The whole study

# By hand, RAMP is 10 x 18.180 + 22 x 34.798 aF = 0.947356 fF, VL 20 x 18.180 + 42 x 34.798 aF
# = 1.825116 fF, and VH 100 x 7.136 + 40 x 27.527 + 2 x 42.708 aF = 1.900096 fF, so RAMP lies
# 2.1 % above and VH 2.1 % below.
test timing-layout-standin "the study on the stand-ins prints its table and writes the report" -setup {
    set folder [timing_layout_folder]
    set gds [timing_layout_gds $folder]
} -body {
    set run [timing_layout_run $folder [timing_layout_case timing_layout_standin.spice] \
        [timing_layout_case timing_layout_schematic.spice] $gds]
    set channel [open [file join $folder out timing_layout.md]]
    set report [read $channel]
    close $channel
    list $run [regexp -line {^\| C RAMP wiring, with overlaps \(fF\) \| 0\.97 \| 0\.95 \| \+2\.10 % \| differs by 2\.1 % \|$} $report] \
        [regexp -line {^VH: 1\.86 fF extracted against 1\.90 fF by hand\. .* the Rfloat nets 0\.16 fF, and VSS changes by -0\.21 fF\.$} $report]
} -cleanup {
    file delete -force $folder
} -result {{0 {figure                                      extracted       hand  difference  verdict
R_T, DRV to RAMP (kOhm)                        12.528     12.424     +0.84 %  within 2 %
R_T, rhigh share (%)                           57.118     57.164     -0.08 %  within 2 %
Divider, VDD to VSS (kOhm)                     15.966     15.966     +0.00 %  within 2 %
VH / VDD                                      0.66667    0.66667     -0.00 %  within 2 %
VL / VDD                                      0.33333    0.33333     -0.00 %  within 2 %
C RAMP wiring, with overlaps (fF)                0.97       0.95     +2.10 %  differs by 2.1 %
C VH wiring, with overlaps (fF)                  1.86       1.90     -2.10 %  differs by 2.1 %
C VL wiring, with overlaps (fF)                  1.85       1.83     +1.36 %  within 2 %}} 1 1}

# Failures

test timing-layout-missing "a missing netlist fails" -body {
    timing_layout_fails no_such.spice
} -result {1 {error: netlist no_such.spice cannot be read}}

test timing-layout-garbled "a capacitor value that is no number fails with its line" -body {
    timing_layout_fails timing_layout_garbled.spice
} -result {1 {error: timing_layout_garbled.spice: line 6: Cw1: '1.6z' is not a number}}

test timing-layout-no-t8 "a cell without t8 fails" -body {
    timing_layout_fails timing_layout_no_t8.spice
} -result {1 {error: timing_layout_no_t8.spice: the timing subcircuit has no net t8}}

test timing-layout-off-path "a t8 that R_T does not pass fails" -body {
    timing_layout_fails timing_layout_off_path.spice
} -result {1 {error: timing_layout_off_path.spice: R_T from DRV to RAMP does not pass t8}}

test timing-layout-no-label "a GDS without a VL label fails" -setup {
    set folder [timing_layout_folder]
    set gds [timing_layout_gds $folder VL]
} -body {
    timing_layout_run $folder [timing_layout_case timing_layout_standin.spice] \
        [timing_layout_case timing_layout_schematic.spice] $gds
} -cleanup {
    file delete -force $folder
} -result {1 {error: net_geometry.py: cell.gds has no label VL on a conductor layer}}
