package require nersize

proc case {name} {file join $::root tests cases $name}

# Paths in a problem file are taken from the repository root, so read from there.
proc read_problem {name} {
    set here [pwd]
    cd $::root
    try {
        return [::nersize::problem::read $name]
    } finally {
        cd $here
    }
}

proc point_names {points} {lmap point $points {dict get $point name}}

# real problem
test problem-real-matches "the block's problem names its matched groups" -body {
    set matches [dict get [read_problem blocks/rc_oscillator/problem.tcl] matches]
    lmap name {cmp_h_pair cmp_l_pair divider} {dict exists $matches $name}
} -result {1 1 1}

test problem-real-saturates "the block's saturated groups carry their comparator and output state" -body {
    set saturates [dict get [read_problem blocks/rc_oscillator/problem.tcl] saturates]
    lmap name {cmp_h_input cmp_l_load} {
        list $name [dict get $saturates $name trip] [dict get $saturates $name output]
    }
} -result {{cmp_h_input xcmp_h trip} {cmp_l_load xcmp_l high}}

test problem-real-top "the block's problem sits on rc_oscillator" -body {
    dict get [read_problem blocks/rc_oscillator/problem.tcl] top
} -result rc_oscillator

# faulty problems
test problem-missing "a missing problem file is an error" -body {
    read_problem tests/cases/problem_no_such.tcl
} -returnCodes error -match glob -result {problem file *problem_no_such.tcl cannot be read}

test problem-open "a brace left open is an error at the line it opens on" -body {
    read_problem tests/cases/problem_open.tcl
} -returnCodes error -match glob -result {*problem_open.tcl:3: command is not complete}

test problem-unknown "an unknown command is an error" -body {
    read_problem tests/cases/problem_unknown.tcl
} -returnCodes error -match glob -result {*problem_unknown.tcl:7: invalid command name "frobnicate"}

foreach {name command} {exec exec set set puts puts source source} {
    test problem-$name "$command is not offered" -body {
        read_problem tests/cases/problem_$name.tcl
    } -returnCodes error -match glob -result "*problem_$name.tcl:7: invalid command name \"$command\""
}

test problem-namespaced "a Tcl command called by its namespace is not offered either" -body {
    read_problem tests/cases/problem_namespaced.tcl
} -returnCodes error -match glob -result {*problem_namespaced.tcl:7: *}

test problem-no-netlist "a netlist that is not there is an error" -body {
    read_problem tests/cases/problem_no_netlist.tcl
} -returnCodes error -match glob -result {*problem_no_netlist.tcl:3: netlist *problem_no_such.spice cannot be read}

test problem-no-device "a match on a device the netlist lacks is an error" -body {
    read_problem tests/cases/problem_no_device.tcl
} -returnCodes error -match glob -result {*problem_no_device.tcl:7: no device xcmp.xm9 in *}

test problem-mixed "an NMOS matched to a PMOS is an error" -body {
    read_problem tests/cases/problem_mixed.tcl
} -returnCodes error -match glob -result {*problem_mixed.tcl:7: match mirror mixes device kinds (sg13_hv_nmos, sg13_hv_pmos)}

test problem-resistor "a resistor held in saturation is an error" -body {
    read_problem tests/cases/problem_resistor.tcl
} -returnCodes error -match glob -result {*problem_resistor.tcl:7: saturate leg: xr1 is a rppd, not a transistor}

test problem-trip-device "a trip point taken on a device is an error" -body {
    read_problem tests/cases/problem_trip_device.tcl
} -returnCodes error -match glob -result {*problem_trip_device.tcl:7: -trip xcmp.xm1 is a device, not a comparator instance}

test problem-single "a match of one device is an error" -body {
    read_problem tests/cases/problem_single.tcl
} -returnCodes error -match glob -result {*problem_single.tcl:7: match mirror needs at least two devices}

test problem-twice "a saturated group may not reuse a matched group's name" -body {
    read_problem tests/cases/problem_twice.tcl
} -returnCodes error -match glob -result {*problem_twice.tcl:7: group pair is given twice}

test problem-arguments "a match without its devices is an error" -body {
    read_problem tests/cases/problem_arguments.tcl
} -returnCodes error -match glob -result {*problem_arguments.tcl:7: wrong arguments "match mirror", should be *}

test problem-early "a group before the netlist is an error" -body {
    read_problem tests/cases/problem_early.tcl
} -returnCodes error -match glob -result {*problem_early.tcl:3: xcmp.xm1 is named before the netlist}

# other kits
test problem-nokit-bench "a bench on another kit's models is refused" -body {
    read_problem tests/cases/problem_nokit.tcl
} -returnCodes error -match glob -result {*problem_nokit.tcl:3: *problem_nokit.sp names the kit nokit, *}

test limits-no-row-corner "a row with an empty list of corners is an error" -body {
    ::nersize::limits::read [case limits_no_row_corner.toml]
} -returnCodes error -match glob -result {*limits_no_row_corner.toml: row frequency names no corner}

test problem-backslash "a command continued by a backslash is one command, and the next error has its own line" -body {
    read_problem tests/cases/problem_backslash.tcl
} -returnCodes error -result {tests/cases/problem_backslash.tcl:6: group pair is given twice}

test problem-nokit-path "a problem file that names another kit's folder is refused before anything is read" -body {
    read_problem tests/cases/problem_nokit_path.tcl
} -returnCodes error -match glob -result {*problem_nokit_path.tcl names the kit nokit, and nersize serves ihp-sg13g2 only}

test limits-nokit "a limits file for another kit is refused" -body {
    ::nersize::limits::read [case limits_nokit.toml]
} -returnCodes error -match glob -result {*limits_nokit.toml names the kit nokit, *}

# faulty limits
test limits-missing "a missing limits file is an error" -body {
    ::nersize::limits::read [case limits_no_such.toml]
} -returnCodes error -match glob -result {limits file *limits_no_such.toml cannot be read}

test limits-garbled "garbled TOML is an error that names the file" -body {
    ::nersize::limits::read [case limits_garbled.toml]
} -returnCodes error -match glob -result {limits file *limits_garbled.toml cannot be read: *}

test limits-garbled-place "garbled TOML is an error that gives the parser's reason and line" -body {
    ::nersize::limits::read [case limits_garbled.toml]
} -returnCodes error -match glob -result {*limits_garbled.toml cannot be read: *(at line 3, *}

test limits-no-corner "a limits file without a corner is an error" -body {
    ::nersize::limits::read [case limits_no_corner.toml]
} -returnCodes error -match glob -result {limits file *limits_no_corner.toml has no corner}

test limits-unknown-corner "a row on an unknown corner is an error" -body {
    ::nersize::limits::read [case limits_unknown_corner.toml]
} -returnCodes error -match glob -result {*limits_unknown_corner.toml: row frequency names the unknown corner hot}

# An 'at' value replaces the corner's own, so it has to pass the same checks.
test limits-at-word "an 'at' supply that is not a number is an error" -body {
    ::nersize::limits::read [case limits_at_word.toml]
} -returnCodes error -match glob -result {*limits_at_word.toml*}

test limits-at-key "an 'at' key other than vdd and temp is a deck parameter, and vdd stays the corner's" -body {
    set limits [::nersize::limits::read [case limits_at_key.toml]]
    lmap point [::nersize::limits::points $limits supply] {
        list [dict get $point vdd] [dict get $point params]
    }
} -result {{3.3 {vdda 3.0}} {3.3 {vdda 3.6}}}

# planned points
test points-frequency "a row without corners is judged at every corner in file order" -body {
    set limits [::nersize::limits::read [file join $::root signoff rc_oscillator.limits.toml]]
    point_names [::nersize::limits::points $limits frequency]
} -result {tt ss ff sf fs slow_cold fast_hot}

test points-supply-current "a row held at five corners at 3.3 V plans no 3.6 V run" -body {
    set limits [::nersize::limits::read [file join $::root signoff rc_oscillator.limits.toml]]
    set points [::nersize::limits::points $limits supply_current]
    list [point_names $points] [llength [lsearch -all -exact -real [lmap point $points {dict get $point vdd}] 3.6]]
} -result {{tt ss ff sf fs} 0}

test points-at "every corner of a row is judged at each of its 'at' supplies" -body {
    set limits [::nersize::limits::read [case limits_at.toml]]
    lmap point [::nersize::limits::points $limits forward] {
        list [dict get $point name] [dict get $point vdd] [dict get $point temp]
    }
} -result {{tt 3.0 27} {tt 3.6 27} {ss 3.0 27} {ss 3.6 27}}

test points-reverse "points follow the row's own order of corners and supplies" -body {
    set limits [::nersize::limits::read [case limits_at.toml]]
    lmap point [::nersize::limits::points $limits reverse] {
        list [dict get $point name] [dict get $point vdd]
    }
} -result {{ss 3.6} {ss 3.0} {tt 3.6} {tt 3.0}}

test points-unknown-row "points of a row the file lacks is an error" -body {
    ::nersize::limits::points [::nersize::limits::read [case limits_at.toml]] sideways
} -returnCodes error -match glob -result {limits file *limits_at.toml has no row sideways}
