# Lone-device cross-check: one PSP transistor on ideal sources, read straight from ngspice.

proc lone_device {name model width length fingers drain gate source bulk {process tt} {temperature 27}} {
    # arguments
    if {![regexp {^[\w.-]+$} $name] || $name in {. ..}} {
        error "lone_device: bad name \"$name\""
    }
    if {$model ni {sg13_hv_nmos sg13_hv_pmos}} {
        error "lone_device: unknown model \"$model\""
    }
    foreach value [list $width $length] {
        if {![regexp -nocase {^([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?(f|p|n|u|m|k|meg|g|t|mil)?$} $value]} {
            error "lone_device: bad size \"$value\""
        }
    }
    if {![string is entier -strict $fingers] || $fingers < 1} {
        error "lone_device: bad finger count \"$fingers\""
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach value [list $drain $gate $source $bulk $temperature] {
        if {![regexp $number $value]} {
            error "lone_device: bad number \"$value\""
        }
    }
    if {![regexp {^\w+$} $process]} {
        error "lone_device: bad process \"$process\""
    }

    # folder
    set folder [file normalize [file join $::root build tests lone $name]]
    set deck [file join $folder run.sp]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set home [file join $folder home]
    file mkdir $home

    # The drain always runs out to |V_DS| = 3.3 V, the device rating, so one deck serves
    # every bias without reading vdss first.
    set span 3.3
    set step 0.001
    if {$model eq "sg13_hv_pmos"} {
        set span -$span
        set step -$step
    }
    set probe "@n.xm1.n$model"

    # deck
    set channel [open $deck w]
    puts $channel "* lone $model w=$width l=$length ng=$fingers, $process, $temperature C"
    puts $channel ".lib cornerMOShv.lib mos_$process"
    puts $channel ".temp $temperature"
    puts $channel ""
    puts $channel "vd d 0 dc $drain"
    puts $channel "vg g 0 dc $gate"
    puts $channel "vs s 0 dc $source"
    puts $channel "vb b 0 dc $bulk"
    puts $channel "xm1 d g s b $model w=$width l=$length ng=$fingers m=1"
    puts $channel ""
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "print $probe\[vds\]"
    puts $channel "print $probe\[vdss\]"
    puts $channel "dc vd [format %.6g $source] [format %.6g [expr {$source + $span}]] $step"
    puts $channel "wrdata sweep.txt i(vd)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    # run
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env HOME=$home PDK=ihp-sg13g2 ngspice -b run.sp << "" 2>@1} output]
    } finally {
        cd $here
    }
    set log [open [file join $folder ngspice.log] w]
    puts $log $output
    close $log
    set complaint [lsearch -inline -nocase [split $output \n] *error*]
    if {$status} {
        if {$complaint eq ""} {
            set complaint [lindex [split [string trim $output] \n] end]
        }
        error "lone_device: ngspice failed on $deck: [string trim $complaint]"
    }
    if {$complaint ne ""} {
        error "lone_device: ngspice reported \"[string trim $complaint]\" on $deck"
    }

    # operating point
    set printed {}
    foreach {-> key value} [regexp -all -inline -line {^(\S+) = (\S+)\s*$} $output] {
        dict set printed $key $value
    }
    foreach quantity {vds vdss} {
        set key "$probe\[$quantity\]"
        if {![dict exists $printed $key]} {
            error "lone_device: no $key printed by $deck"
        }
        set value [dict get $printed $key]
        if {![regexp $number $value]} {
            error "lone_device: $key is \"$value\" in $deck"
        }
        set $quantity $value
    }

    # sweep
    set table [file join $folder sweep.txt]
    if {![file exists $table]} {
        error "lone_device: no sweep written by $deck"
    }
    set channel [open $table]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set bias {}
    set current {}
    foreach row $rows {
        if {[llength $row] != 2 || ![regexp $number [lindex $row 0]] || ![regexp $number [lindex $row 1]]} {
            error "lone_device: bad sweep row \"$row\" from $deck"
        }
        lappend bias [expr {abs([lindex $row 0] - $source)}]
        lappend current [lindex $row 1]
    }

    # Rounding in ngspice's sweep loop can drop the last point, so one short is accepted.
    set count [llength $rows]
    set expected [expr {round(abs($span / $step)) + 1}]
    if {$count < $expected - 1 || $count > $expected || [lindex $bias 0] > 0.5 * abs($step)} {
        error "lone_device: sweep from $deck has $count rows starting at V_DS = [lindex $bias 0]"
    }

    # knee
    # g_ds at the origin takes a second-order one-sided difference; a plain forward
    # difference reads it half a step late, which is a few percent off in weak inversion.
    set h [expr {abs($step)}]
    lassign $current i0 i1 i2
    set origin [expr {abs(-3.0 * $i0 + 4.0 * $i1 - $i2) / (2.0 * $h)}]
    if {!($origin > 0)} {
        error "lone_device: no output conductance at V_DS = 0 in $deck"
    }
    set target [expr {0.05 * $origin}]
    set previous $origin
    set knee {}
    for {set k 1} {$k < $count - 1} {incr k} {
        set conductance [expr {abs([lindex $current $k+1] - [lindex $current $k-1]) / (2.0 * $h)}]
        if {$conductance <= $target} {
            set low [lindex $bias $k-1]
            set high [lindex $bias $k]
            set knee [expr {$low + ($previous - $target) / ($previous - $conductance) * ($high - $low)}]
            break
        }
        set previous $conductance
    }
    if {$knee eq ""} {
        error "lone_device: g_ds never fell to 5 % of its origin value within [format %.3g [expr {abs($span)}]] V in $deck"
    }

    return [dict create vds $vds vdss $vdss margin [expr {abs($vds) - abs($vdss)}] knee $knee]
}
