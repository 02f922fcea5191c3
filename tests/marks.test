# layout/marks.py on small GDS files written for each case by tests/cases/marks_build.py

proc marks_folder {} {
    close [file tempfile path marks_]
    file delete $path
    file mkdir $path
    return $path
}

proc marks_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc marks_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# one line per box or placement, as marks_build.py reads them
proc marks_input {folder shapes args} {
    set gds [file join $folder in.gds]
    marks_write [file join $folder shapes] [join $shapes \n]\n
    set options {}
    foreach {name value} $args {
        lappend options -rd $name=$value
    }
    exec klayout -b -r [file join $::root tests cases marks_build.py] \
        -rd gds=$gds -rd shapes=[file join $folder shapes] {*}$options
    return $gds
}

# status and first line of the output, with the case's folder taken out of the message
proc marks_run {folder args} {
    set options {}
    foreach {name value} $args {
        lappend options -rd $name=$value
    }
    set status [catch {exec klayout -b -r [file join $::root layout marks.py] {*}$options 2>@1} output]
    set output [string map [list $folder/ ""] [regsub {\nchild process exited abnormally$} $output {}]]
    list $status [lindex [split [string trim $output] \n] 0]
}

proc marks_dump {gds} {
    exec klayout -b -r [file join $::root tests cases marks_dump.py] -rd gds=$gds
}

proc marks_layer {gds layer} {
    set cell [dict get [marks_dump $gds] resistors]
    if {[dict exists $cell $layer]} {
        return [dict get $cell $layer]
    }
    return {}
}

# strips 0.5 um wide and 84 um long, with RES over the body between the heads
proc marks_strip {x} {
    set right [format %.3f [expr {$x + 0.5}]]
    list "resistors 5/0 $x 0 $right 84" "resistors 128/0 $x 2 $right 82"
}

proc marks_strip_case {strips {extra {}} {marks {}}} {
    set folder [marks_folder]
    set shapes $extra
    foreach x $strips {
        lappend shapes {*}[marks_strip $x]
        lappend marks "rppd $x 0 [format %.3f [expr {$x + 0.5}]] 84"
    }
    try {
        set gds [marks_input $folder $shapes]
        marks_write [file join $folder in.marks] [join $marks \n]\n
        set run [marks_run $folder gds $gds marks [file join $folder in.marks]]
        list $run [marks_layer $gds 111/0]
    } finally {
        file delete -force $folder
    }
}

# normal runs

test marks-one-strip "one strip gets its outline grown by 0.18 um, past a comment and a blank line" -body {
    marks_strip_case 0 {} {{# R_T unit 1} {}}
} -result {{0 {}} {{-0.180 -0.180 0.680 84.180 4}}}

test marks-gap-048 "strips 0.48 um apart leave a 0.12 um gap, so they share one polygon" -body {
    marks_strip_case {0 0.98}
} -result {{0 {}} {{-0.180 -0.180 1.660 84.180 4}}}

test marks-gap-070 "strips 0.70 um apart leave a 0.34 um gap and stay two polygons" -body {
    marks_strip_case {0 1.2}
} -result {{0 {}} {{-0.180 -0.180 0.680 84.180 4} {1.020 -0.180 1.880 84.180 4}}}

test marks-gap-066 "strips 0.66 um apart leave a 0.30 um gap, just under the 0.31 um space, and merge" -body {
    marks_strip_case {0 1.16}
} -result {{0 {}} {{-0.180 -0.180 1.840 84.180 4}}}

test marks-gap-068 "strips 0.68 um apart leave a 0.32 um gap and stay two polygons" -body {
    marks_strip_case {0 1.18}
} -result {{0 {}} {{-0.180 -0.180 0.680 84.180 4} {1.000 -0.180 1.860 84.180 4}}}

test marks-existing "EXTBlock already in the top cell is kept, and merged where it meets the new shape" -body {
    marks_strip_case 0 {{resistors 111/0 0.5 10 3 20} {resistors 111/0 10 0 11 1}}
} -result {{0 {}} {{-0.180 -0.180 3.000 84.180 8} {10.000 0.000 11.000 1.000 4}}}

test marks-grid "an extent off the 5 nm grid is widened to the grid" -setup {
    set folder [marks_folder]
    set gds [marks_input $folder [marks_strip 0]]
    marks_write [file join $folder in.marks] "rppd 0.002 0 0.501 84\n"
} -body {
    list [marks_run $folder gds $gds marks [file join $folder in.marks]] [marks_layer $gds 111/0]
} -cleanup {
    file delete -force $folder
} -result {{0 {}} {{-0.180 -0.180 0.685 84.180 4}}}

test marks-dbu "the database unit is read from the file" -setup {
    set folder [marks_folder]
    set gds [marks_input $folder [marks_strip 0] dbu 0.0005]
    marks_write [file join $folder in.marks] "rppd 0 0 0.5 84\n"
} -body {
    list [marks_run $folder gds $gds marks [file join $folder in.marks]] [marks_layer $gds 111/0]
} -cleanup {
    file delete -force $folder
} -result {{0 {}} {{-0.180 -0.180 0.680 84.180 4}}}

test marks-others "every other layer, cell and placement comes back as it was" -setup {
    set folder [marks_folder]
    set gds [marks_input $folder [list {*}[marks_strip 0] \
        {contacts 8/0 0 0 0.16 0.16} {contacts 6/0 0.03 0.03 0.13 0.13} {place contacts resistors 0.17 0.17}]]
    marks_write [file join $folder in.marks] "rppd 0 0 0.5 84\n"
} -body {
    set run [marks_run $folder gds $gds marks [file join $folder in.marks]]
    set dump [marks_dump $gds]
    dict unset dump resistors 111/0
    list $run $dump
} -cleanup {
    file delete -force $folder
} -result {{0 {}} {contacts {6/0 {{0.030 0.030 0.130 0.130 4}} 8/0 {{0.000 0.000 0.160 0.160 4}}} resistors {5/0 {{0.000 0.000 0.500 84.000 4}} 128/0 {{0.000 2.000 0.500 82.000 4}} instances {{contacts 0.170 0.170}}}}}

# rhigh strips, 0.5 um wide and 2.91 um long as the kit draws w=0.5u l=2.05u,
# with EXTBlock and nSD both grown by 0.18 um

proc marks_rhigh_strip {x} {
    set right [format %.3f [expr {$x + 0.5}]]
    list "resistors 5/0 $x 0 $right 2.91" "resistors 128/0 $x 0.43 $right 2.48"
}

# strips as {kind x}; returns the run, EXTBlock and nSD
proc marks_kind_case {strips {extra {}}} {
    set folder [marks_folder]
    set shapes $extra
    set marks {}
    foreach strip $strips {
        lassign $strip kind x
        set right [format %.3f [expr {$x + 0.5}]]
        if {$kind eq "rhigh"} {
            lappend shapes {*}[marks_rhigh_strip $x]
            lappend marks "rhigh $x 0 $right 2.91"
        } else {
            lappend shapes {*}[marks_strip $x]
            lappend marks "$kind $x 0 $right 84"
        }
    }
    try {
        set gds [marks_input $folder $shapes]
        marks_write [file join $folder in.marks] [join $marks \n]\n
        set run [marks_run $folder gds $gds marks [file join $folder in.marks]]
        list $run [marks_layer $gds 111/0] [marks_layer $gds 7/0]
    } finally {
        file delete -force $folder
    }
}

test marks-rhigh-one "an rhigh strip gets EXTBlock and nSD, each grown by 0.18 um" -body {
    marks_kind_case {{rhigh 0}}
} -result {{0 {}} {{-0.180 -0.180 0.680 3.090 4}} {{-0.180 -0.180 0.680 3.090 4}}}

test marks-rhigh-chain "rhigh strips at the chain's 0.98 um pitch share one polygon on each layer" -body {
    marks_kind_case {{rhigh 0} {rhigh 0.98} {rhigh 1.96}}
} -result {{0 {}} {{-0.180 -0.180 2.640 3.090 4}} {{-0.180 -0.180 2.640 3.090 4}}}

test marks-rhigh-gap-030 "a 0.30 um gap closes on both layers" -body {
    marks_kind_case {{rhigh 0} {rhigh 1.16}}
} -result {{0 {}} {{-0.180 -0.180 1.840 3.090 4}} {{-0.180 -0.180 1.840 3.090 4}}}

test marks-rhigh-gap-031 "a 0.31 um gap, EXTBlock's minimum space, still closes on both layers" -body {
    marks_kind_case {{rhigh 0} {rhigh 1.17}}
} -result {{0 {}} {{-0.180 -0.180 1.850 3.090 4}} {{-0.180 -0.180 1.850 3.090 4}}}

test marks-rhigh-gap-032 "a 0.32 um gap stays open on EXTBlock and closes on nSD" -body {
    marks_kind_case {{rhigh 0} {rhigh 1.18}}
} -result {{0 {}} {{-0.180 -0.180 0.680 3.090 4} {1.000 -0.180 1.860 3.090 4}} {{-0.180 -0.180 1.860 3.090 4}}}

test marks-rhigh-gap-036 "a 0.36 um gap closes on nSD" -body {
    marks_kind_case {{rhigh 0} {rhigh 1.22}}
} -result {{0 {}} {{-0.180 -0.180 0.680 3.090 4} {1.040 -0.180 1.900 3.090 4}} {{-0.180 -0.180 1.900 3.090 4}}}

test marks-rhigh-gap-037 "a 0.37 um gap, the widest that Magic fills in pSD, closes on nSD" -body {
    marks_kind_case {{rhigh 0} {rhigh 1.23}}
} -result {{0 {}} {{-0.180 -0.180 0.680 3.090 4} {1.050 -0.180 1.910 3.090 4}} {{-0.180 -0.180 1.910 3.090 4}}}

test marks-rhigh-gap-038 "a 0.38 um gap stays open on both layers" -body {
    marks_kind_case {{rhigh 0} {rhigh 1.24}}
} -result {{0 {}} {{-0.180 -0.180 0.680 3.090 4} {1.060 -0.180 1.920 3.090 4}} {{-0.180 -0.180 0.680 3.090 4} {1.060 -0.180 1.920 3.090 4}}}

test marks-rppd-no-nsd "rppd strips get EXTBlock and no nSD" -body {
    marks_kind_case {{rppd 0} {rppd 0.98}}
} -result {{0 {}} {{-0.180 -0.180 1.660 84.180 4}} {}}

test marks-mixed "an rppd strip beside an rhigh strip shares its EXTBlock, and nSD covers the rhigh strip alone" -body {
    marks_kind_case {{rppd 0} {rhigh 0.98}}
} -result {{0 {}} {{-0.180 -0.180 1.660 84.180 6}} {{0.800 -0.180 1.660 3.090 4}}}

test marks-existing-nsd "nSD already in the top cell is kept, and merged where it meets the new shape" -body {
    marks_kind_case {{rhigh 0}} {{resistors 7/0 0.5 1 2 2} {resistors 7/0 10 0 11 1}}
} -result {{0 {}} {{-0.180 -0.180 0.680 3.090 4}} {{-0.180 -0.180 2.000 3.090 8} {10.000 0.000 11.000 1.000 4}}}

# errors, each leaving the GDS as it was and no partial file beside it

proc marks_error_case {marks {gds_option gds} {marks_option in.marks}} {
    set folder [marks_folder]
    try {
        set gds [marks_input $folder [marks_strip 0]]
        set before [marks_bytes $gds]
        marks_write [file join $folder in.marks] $marks
        set options {}
        if {$gds_option ne ""} {
            lappend options gds $gds
        }
        if {$marks_option ne ""} {
            lappend options marks [file join $folder $marks_option]
        }
        set run [marks_run $folder {*}$options]
        set same [expr {[marks_bytes $gds] eq $before}]
        set files [llength [glob -nocomplain -directory $folder -types f *.gds .*.gds]]
        list {*}$run $same $files
    } finally {
        file delete -force $folder
    }
}

test marks-no-gds "a run without the gds argument fails" -body {
    marks_error_case "rppd 0 0 0.5 84\n" {} in.marks
} -result {1 {error: marks.py: no gds file given, run as klayout -b -r marks.py -rd gds=PATH.gds -rd marks=PATH.marks} 1 1}

test marks-no-marks "a run without the marks argument fails" -body {
    marks_error_case "rppd 0 0 0.5 84\n" gds {}
} -result {1 {error: marks.py: no marks file given, run as klayout -b -r marks.py -rd gds=PATH.gds -rd marks=PATH.marks} 1 1}

test marks-missing-marks "a marks file that is not there fails" -body {
    marks_error_case "rppd 0 0 0.5 84\n" gds none.marks
} -result {1 {error: marks.py: none.marks: no such file} 1 1}

test marks-missing-gds "a GDS that is not there fails" -setup {
    set folder [marks_folder]
    marks_write [file join $folder in.marks] "rppd 0 0 0.5 84\n"
} -body {
    list {*}[marks_run $folder gds [file join $folder none.gds] marks [file join $folder in.marks]] \
        [glob -nocomplain -directory $folder *.gds .*.gds]
} -cleanup {
    file delete -force $folder
} -result {1 {error: marks.py: none.gds: no such file} {}}

test marks-unreadable "a GDS that KLayout cannot read fails" -setup {
    set folder [marks_folder]
    set gds [file join $folder in.gds]
    marks_write $gds "not a layout\n"
    marks_write [file join $folder in.marks] "rppd 0 0 0.5 84\n"
} -body {
    list {*}[marks_run $folder gds $gds marks [file join $folder in.marks]] [marks_bytes $gds]
} -cleanup {
    file delete -force $folder
} -result {1 {error: marks.py: in.gds: cannot be read as GDS (Stream has unknown format: in.gds in Layout.read)} {not a layout
}}

test marks-two-tops "a GDS with two top cells fails" -setup {
    set folder [marks_folder]
    set gds [marks_input $folder [list {*}[marks_strip 0] {spare 8/0 0 0 1 1}]]
    set before [marks_bytes $gds]
    marks_write [file join $folder in.marks] "rppd 0 0 0.5 84\n"
} -body {
    list {*}[marks_run $folder gds $gds marks [file join $folder in.marks]] [expr {[marks_bytes $gds] eq $before}]
} -cleanup {
    file delete -force $folder
} -result {1 {error: marks.py: in.gds: expected one top cell, found 2 (resistors, spare)} 1}

test marks-fields "a line of four fields fails" -body {
    marks_error_case "rppd 0 0 0.5 84\nrppd 1 0 1.5\n"
} -result {1 {error: marks.py: in.marks:2: expected KIND X0 Y0 X1 Y1, got "rppd 1 0 1.5"} 1 1}

test marks-number "a line whose extent is no number fails" -body {
    marks_error_case "rppd 0 0 0.5 84u\n"
} -result {1 {error: marks.py: in.marks:1: the extent "0 0 0.5 84u" is not four numbers} 1 1}

test marks-kind "a resistor kind without a layer entry fails" -body {
    marks_error_case "nokit 0 0 0.5 84\n"
} -result {1 {error: marks.py: in.marks:1: unknown resistor kind "nokit", known kinds are rhigh, rppd} 1 1}

test marks-empty "a marks file of only comments and blank lines fails" -body {
    marks_error_case "# no units\n\n"
} -result {1 {error: marks.py: in.marks: no resistor units listed} 1 1}

test marks-reversed "a box with X1 below X0 fails" -body {
    marks_error_case "rppd 0.5 0 0 84\n"
} -result {1 {error: marks.py: in.marks:1: empty or reversed box 0.5 0 0 84, X1 must exceed X0 and Y1 must exceed Y0} 1 1}

test marks-flat "a box with Y1 equal to Y0 fails" -body {
    marks_error_case "rppd 0 84 0.5 84\n"
} -result {1 {error: marks.py: in.marks:1: empty or reversed box 0 84 0.5 84, X1 must exceed X0 and Y1 must exceed Y0} 1 1}
