# Runs one of the block's benches (or studies) on stand-in cells in a folder of its own, with an empty HOME.

proc run_bench {bench cells {kind benches}} {
    set folder [file join $::root build tests $bench [file rootname [file tail $cells]]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set deck [open [file join $folder run.sp] w]
    puts $deck "* $bench bench on [file tail $cells]"
    puts $deck ".lib cornerMOShv.lib mos_tt"
    puts $deck ".param vdd=3.3"
    puts $deck ".include [file normalize $cells]"
    set source [open [file join $::root blocks rc_oscillator $kind $bench.sp]]
    gets $source
    puts $deck [read $source]
    close $source
    close $deck
    set home [file join $folder home]
    file mkdir $home
    set here [pwd]
    cd $folder
    set status [catch {exec env HOME=$home PDK=ihp-sg13g2 ngspice -b run.sp << "" 2>@1} output]
    cd $here
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $figures $output $status]
}
