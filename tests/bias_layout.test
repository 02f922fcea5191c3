# The bias cell's layout study (blocks/rc_oscillator/study/bias_layout.tcl and net_geometry.py)
# on stand-in netlists and a small GDS written at run time. The sums are worked in the cases' comments.

source [file join $::root blocks rc_oscillator study bias_layout.tcl]

proc bias_layout_case {name} {
    file join $::root tests cases $name
}

proc bias_layout_folder {} {
    close [file tempfile path bias_layout_]
    file delete $path
    file mkdir $path
    return $path
}

proc bias_layout_gds {folder {label VBN}} {
    set gds [file join $folder cell.gds]
    exec klayout -b -r [bias_layout_case bias_layout_gds.py] -rd gds=$gds -rd label=$label
    return $gds
}

# status and output of the whole study, with the case's folder taken out of the message
proc bias_layout_run {folder extracted schematic gds} {
    set script [file join $::root blocks rc_oscillator study bias_layout.tcl]
    set status [catch {exec [info nameofexecutable] $script $extracted $schematic $gds \
        [file join $folder out] 2>@1} output]
    set output [regsub {\nchild process exited abnormally$} $output {}]
    list $status [string map [list $folder/ "" [file join $::root tests cases]/ ""] [string trim $output]]
}

proc bias_layout_fails {extracted} {
    set folder [bias_layout_folder]
    set result [bias_layout_run $folder [bias_layout_case $extracted] \
        [bias_layout_case bias_layout_two_units.spice] [file join $folder none.gds]]
    file delete -force $folder
    return $result
}

# VBN wiring capacitance

test bias-layout-capacitance "VBN's capacitors summed by the other net, fragments joined, VBNX apart" -body {
    set sum [::bias_layout::net_capacitance [::bias_layout::circuit [bias_layout_case bias_layout_capacitance.spice]] VBN]
    list [format %.3f [expr {[dict get $sum total] * 1e15}]] [dict get $sum count] [dict get $sum inside] \
        [lsort -index 0 [lmap {net value} [dict get $sum by] {list $net [format %.3f [expr {$value * 1e15}]]}]]
} -result {7.250 5 1 {{VBNX 0.250} {VDD 3.000} {VSS 3.500} {x 0.500}}}

# Resistor from s to VSS. The model itself adds about 0.05 Ohm at 1 V over these units,
# so the runs are read to the nearest Ohm.

test bias-layout-two-units "two rppd units as the schematic has them, by hand and in ngspice" -setup {
    set folder [bias_layout_folder]
} -body {
    set circuit [::bias_layout::circuit [bias_layout_case bias_layout_two_units.spice]]
    set hand [::bias_layout::hand_resistance [::bias_layout::resistor_path $circuit]]
    set runs [::bias_layout::measure $circuit $folder schematic]
    list [format %.1f [dict get $hand schematic]] [format %.0f [dict get $runs full resistance]] \
        [format %.0f [dict get $runs half resistance]] [dict get $runs devices]
} -cleanup {
    file delete -force $folder
} -result {10680.0 10680 10680 {}}

test bias-layout-postsim "the same units with postsim=1 and 100 Ohm of wiring between them" -setup {
    set folder [bias_layout_folder]
} -body {
    set circuit [::bias_layout::circuit [bias_layout_case bias_layout_two_units_postsim.spice]]
    set units [::bias_layout::resistor_path $circuit]
    set hand [::bias_layout::hand_resistance $units]
    set runs [::bias_layout::measure $circuit $folder extracted]
    list [lmap unit $units {dict get $unit name}] [format %.1f [dict get $hand plain]] \
        [format %.1f [dict get $hand modelled]] [format %.0f [dict get $runs full resistance]]
} -cleanup {
    file delete -force $folder
} -result {{X1 X2} 10649.6 10644.0 10744}

# Verdicts

test bias-layout-within-above "1.9 % above the hand value is within 2 %" -body {
    lassign [::bias_layout::verdict 101.9 100.0] difference words
    list [format %.2f $difference] $words
} -result {1.90 {within 2 %}}

test bias-layout-outside-above "2.1 % above the hand value is not" -body {
    lassign [::bias_layout::verdict 102.1 100.0] difference words
    list [format %.2f $difference] $words
} -result {2.10 {differs by 2.1 %}}

test bias-layout-within-below "1.9 % below the hand value is within 2 %" -body {
    lassign [::bias_layout::verdict 98.1 100.0] difference words
    list [format %.2f $difference] $words
} -result {-1.90 {within 2 %}}

test bias-layout-outside-below "2.1 % below the hand value is not" -body {
    lassign [::bias_layout::verdict 97.9 100.0] difference words
    list [format %.2f $difference] $words
} -result {-2.10 {differs by 2.1 %}}

# The tracer

# Metal1: 4 + 5 - 1 um2 of overlap = 8 um2 and 18 um round the L. Metal2: 7 um2 and 16 um,
# of which 1 um2 lies over VBN's own Metal1 and 2 um2 over the loose rectangle.
test bias-layout-tracer "the L and the strip count, the loose rectangle does not" -setup {
    set folder [bias_layout_folder]
    set gds [bias_layout_gds $folder]
} -body {
    exec klayout -b -r [file join $::root blocks rc_oscillator study net_geometry.py] -rd gds=$gds -rd net=VBN
} -cleanup {
    file delete -force $folder
} -match glob -result {net VBN
layer Metal1 area=8.0000 perimeter=18.0000 open_area=8.0000 well_area=0.0000 well_perimeter=0.0000 device_area=0.0000
layer Metal2 area=7.0000 perimeter=16.0000 open_area=4.0000 well_area=0.0000 well_perimeter=0.0000 device_area=0.0000
overlap below Metal2 Metal1 unnamed* 2.0000}

# The whole study

# Extracted against hand: 10.744 kOhm against 10.6496, 10.680 and 10.644. VBN by hand is
# 8 x 35.015 + 18 x 39.585 + 7 x 18.180 + 16 x 34.798 aF = 1.677 fF to the substrate, and
# 1.757 fF with the strip's 4 um2 open and 2 um2 over the loose rectangle at 67.225 aF/um2.
test bias-layout-standin "the study on the stand-ins prints its table and writes the report" -setup {
    set folder [bias_layout_folder]
    set gds [bias_layout_gds $folder]
} -body {
    set run [bias_layout_run $folder [bias_layout_case bias_layout_two_units_postsim.spice] \
        [bias_layout_case bias_layout_two_units.spice] $gds]
    set channel [open [file join $folder out bias_layout.md]]
    set report [read $channel]
    close $channel
    list $run [regexp -line {^\| C VBN wiring, with overlaps \(fF\) \| 1\.70 \| 1\.76 \| -3\.22 % \| differs by 3\.2 % \|$} $report]
} -cleanup {
    file delete -force $folder
} -result {{0 {figure                                      extracted       hand  difference  verdict
R s to VSS, plain sheet (kOhm)                 10.744     10.650     +0.89 %  within 2 %
R s to VSS, width offset and ends (kOhm)       10.744     10.680     +0.60 %  within 2 %
R s to VSS, postsim ends (kOhm)                10.744     10.644     +0.94 %  within 2 %
C VBN wiring, to substrate (fF)                  1.70       1.68     +1.39 %  within 2 %
C VBN wiring, with overlaps (fF)                 1.70       1.76     -3.22 %  differs by 3.2 %}} 1}

# Failures

test bias-layout-missing "a missing netlist fails" -body {
    bias_layout_fails no_such.spice
} -result {1 {error: netlist no_such.spice cannot be read}}

test bias-layout-garbled "a capacitor value that is no number fails with its line" -body {
    bias_layout_fails bias_layout_garbled.spice
} -result {1 {error: bias_layout_garbled.spice: line 5: Cw1: '1.5q' is not a number}}

test bias-layout-no-s "a cell without s fails" -body {
    bias_layout_fails bias_layout_no_s.spice
} -result {1 {error: bias_layout_no_s.spice: the bias subcircuit has no net s}}

test bias-layout-no-vbn "a cell without VBN fails" -body {
    bias_layout_fails bias_layout_no_vbn.spice
} -result {1 {error: bias_layout_no_vbn.spice: the bias subcircuit has no net VBN}}

test bias-layout-no-bias "a netlist without the bias subcircuit fails" -body {
    bias_layout_fails bias_layout_no_bias.spice
} -result {1 {error: bias_layout_no_bias.spice has no bias subcircuit}}

test bias-layout-no-label "a GDS without a VBN label fails" -setup {
    set folder [bias_layout_folder]
    set gds [bias_layout_gds $folder VBX]
} -body {
    bias_layout_run $folder [bias_layout_case bias_layout_two_units_postsim.spice] \
        [bias_layout_case bias_layout_two_units.spice] $gds
} -cleanup {
    file delete -force $folder
} -result {1 {error: net_geometry.py: cell.gds has no label VBN on a conductor layer}}

test bias-layout-floating "a run whose op converges only through a transient fails" -setup {
    set folder [bias_layout_folder]
} -body {
    set circuit [::bias_layout::circuit [bias_layout_case bias_layout_floating.spice]]
    list [catch {::bias_layout::measure $circuit $folder extracted} message] \
        [string map [list $folder/ ""] $message]
} -cleanup {
    file delete -force $folder
} -result {1 {extracted_full/extracted_full.sp: ngspice reports 'Note: Transient op started', see extracted_full/extracted_full.out}}
