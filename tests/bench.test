# The comparator bench run on stand-ins whose offset, delay and current are known.

proc run_bench {cells} {
    set folder [file join $::root build tests bench [file rootname [file tail $cells]]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set deck [open [file join $folder run.sp] w]
    puts $deck "* comparator bench on [file tail $cells]"
    puts $deck ".lib cornerMOShv.lib mos_tt"
    puts $deck ".param vdd=3.3"
    puts $deck ".include [file normalize $cells]"
    set bench [open [file join $::root blocks rc_oscillator benches comparator.sp]]
    gets $bench
    puts $deck [read $bench]
    close $bench
    close $deck
    set home [file join $folder home]
    file mkdir $home
    set here [pwd]
    cd $folder
    catch {exec env HOME=$home PDK=ihp-sg13g2 ngspice -b run.sp << "" 2>@1} output
    cd $here
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $figures $output]
}

test bench-standin "offset, edges and current of known stand-ins" -body {
    lassign [run_bench [file join $::root tests cases comparator_standin.spice]] figures
    lmap name {offset_h_mv offset_l_mv rise_h_ns fall_h_ns rise_l_ns fall_l_ns idd_h_ua idd_l_ua} {
        format %.1f [dict get $figures $name]
    }
} -result {5.0 -5.0 23.3 16.7 23.3 16.7 3.3 6.6}

test bench-stuck "a comparator that never trips gives no offset or delay, and an error" -body {
    lassign [run_bench [file join $::root tests cases comparator_stuck.spice]] figures output
    set timing [lmap name {offset_h_mv offset_l_mv rise_h_ns fall_h_ns rise_l_ns fall_l_ns} {
        expr {[dict exists $figures $name] ? $name : [continue]}
    }]
    list $timing [regexp -line {^Error: measure +trip_h} $output]
} -result {{} 1}
