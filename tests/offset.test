# The offset-parts study on the block's own comparators: its sums are checked against the
# device lines it prints, and a run without the netlists must fail.

proc offset_parts {where} {
    set folder [file join $::root build tests offset_parts]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set deck [file join $::root blocks rc_oscillator study offset_parts.sp]
    set here [pwd]
    cd $where
    set status [catch {exec env HOME=$folder PDK=ihp-sg13g2 ngspice -b $deck << "" 2>@1} output]
    cd $here
    list $output $status
}

# device and group lines of each comparator, in the order printed
proc offset_tables {output} {
    set tables {}
    foreach line [split $output \n] {
        if {[regexp {^comparator_([hl]) trips with the ramp at \S+ V, (\S+) mV} $line -> cell offset]} {
            dict set tables $cell offset $offset
        } elseif {[regexp {^(xm\d+) +\S+ +\S+ +(\S+) +\S+ +(\S+) +(\S+)$} $line -> device sensitivity vt factuo]} {
            dict set tables $cell devices $device [list $sensitivity $vt $factuo]
        } elseif {[regexp {^(pair|mirror|tail|stage|source|bias|rss) +(\S+) +(\S+)$} $line -> group vt factuo]} {
            dict set tables $cell groups $group [list $vt $factuo]
        }
    }
    return $tables
}

proc root_sum {values} {
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value*$value}]}
    expr {sqrt($sum)}
}

set offset_run [offset_parts $::root]

test offset-parts-pairs "both comparators trip near their thresholds, with equal and opposite pair sensitivities" -body {
    lassign $offset_run output status
    set tables [offset_tables $output]
    set found [list $status]
    foreach cell {h l} {
        set devices [dict get $tables $cell devices]
        lassign [dict get $devices xm1] first
        lassign [dict get $devices xm2] second
        lappend found [expr {abs([dict get $tables $cell offset]) < 0.5}] \
            [expr {$first * $second < 0 && abs($first + $second) < 0.01 && abs($first) > 0.9 && abs($first) < 1.1}]
    }
    set found
} -result {0 1 1 1 1}

test offset-parts-sums "each group and the total are the root sum of squares of the printed parts" -body {
    lassign $offset_run output
    set tables [offset_tables $output]
    set wrong {}
    foreach cell {h l} {
        set devices [dict get $tables $cell devices]
        set groups [dict get $tables $cell groups]
        set members [dict create pair {xm1 xm2} mirror {xm3 xm4} tail xm5 stage xm6 source xm7 bias {xm10 xm11}]
        set vt_groups {}
        dict for {group parts} $groups {
            if {$group eq "rss"} continue
            set vt [root_sum [lmap device [dict get $members $group] {lindex [dict get $devices $device] 1}]]
            if {abs($vt - [lindex $parts 0]) > 0.002} {lappend wrong "$cell $group $vt [lindex $parts 0]"}
            lappend vt_groups [lindex $parts 0]
        }
        set total [root_sum $vt_groups]
        if {abs($total - [lindex [dict get $groups rss] 0]) > 0.003} {lappend wrong "$cell rss $total"}
    }
    set wrong
} -result {}

test offset-parts-no-netlist "a run without the exported netlists exits non-zero" -body {
    set empty [file join $::root build tests offset_parts empty]
    file mkdir $empty
    lassign [offset_parts $empty] output status
    list $status [regexp {Could not find include file build/netlist/comparator_h.spice} $output]
} -result {1 1}
