# Convergence of the bias cell's single start-up device against the stacked pair it replaced
#   tclsh blocks/rc_oscillator/study/convergence.tcl

namespace eval ::convergence {
    variable root [file normalize [file join [file dirname [info script]] .. .. ..]]
    variable folder build/convergence
    variable patch blocks/rc_oscillator/study/stacked_startup.patch
    variable sides {mended baseline}

    # comparator matched groups of problem.tcl, by sheet and instance
    variable groups {
        cmp_h_pair   {comparator_h {M1 M2}}
        cmp_h_mirror {comparator_h {M3 M4}}
        cmp_l_pair   {comparator_l {M1 M2}}
        cmp_l_mirror {comparator_l {M3 M4}}
    }
    variable scales {0.7 1.3}

    # Each matched mirror pushed into triode with both devices at one new size, so the
    # match rule holds and the saturation rule fails at tt on the device named
    variable harsh {
        cmp_h_mirror {cell comparator_h devices {M3 M4} w 0.8u l 20u pushed xcmp_h.xm4}
        cmp_l_mirror {cell comparator_l devices {M3 M4} w 0.6u l 32u pushed xcmp_l.xm4}
    }

    variable recorded {
        crossing    {label "osc ff_bcs_cold_3v0, no nudge" figure freq_mhz}
        temperature {label "temperature ff, three rhigh units" figure drift_pct}
    }

    # The load is nudged by parts in 1e5, far below any figure's tolerance, so that only
    # the time steps change from one run to the next.
    variable nudges 100
    variable nudge_corners {ff_bcs_cold_3v0 tt}
    variable nudge_options {default {} reltol=1e-4 {.options reltol=1e-4}}
    variable nudge_figures {freq_mhz duty_pct idd_ua startup_us}
}

lappend auto_path [file join $::convergence::root nersize]
package require nersize

proc ::convergence::say {text} {
    puts [string trimright $text]
    flush stdout
}

proc ::convergence::read_file {path} {
    ::nersize::problem::read_text $path file
}

proc ::convergence::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Output reading

# Undecided runs of one nersize check and the least margin it printed, from its
# closing line "check: N rules failed, M runs undecided of R"
proc ::convergence::check_stops {text} {
    set planned {}
    set done {}
    set closing {}
    set undecided {}
    set margins {}
    foreach line [split $text \n] {
        if {[regexp {^check: (\d+) runs planned$} $line -> count]} {lappend planned $count}
        if {[regexp {^check: (\d+) of (\d+) runs done$} $line -> count of] && $count == $of} {
            lappend done $count
        }
        if {[string match "check: * rules failed, *" $line]} {
            if {![regexp {^check: (\d+) rules failed, (\d+) runs undecided of (\d+)$} $line -> failed count of]} {
                error "unread closing line: '[string trim $line]'"
            }
            lappend closing [list $failed $count $of]
        }
        if {[regexp {^run undecided: (.+)$} $line -> reason]} {lappend undecided $reason}
        if {[string match "*least margin*" $line]} {
            if {![regexp {^(\S+)\s+least margin\s+(-?\d+) mV at (\S+)$} $line -> device margin corner]} {
                error "unread margin line: '[string trim $line]'"
            }
            lappend margins [list $margin $device $corner]
        }
        if {[regexp {^nersize: error: (.+)$} $line -> message]} {error "nersize check did not run: $message"}
    }
    if {[llength $planned] != 1} {error "no single line with the number of planned runs"}
    set planned [lindex $planned 0]
    if {[llength $closing] != 1} {error "[llength $closing] closing lines, not one"}
    lassign [lindex $closing 0] failed count of
    if {$of != $planned} {error "$count of $of runs undecided, but $planned were planned"}
    if {$count > $of} {error "$count of $of runs undecided"}
    if {[llength $undecided] != $count} {
        error "$count runs undecided, with [llength $undecided] undecided runs named"
    }
    if {$done ne $planned} {error "the margin table came before all $planned runs were done"}
    set least {}
    if {[llength $margins]} {set least [lindex [lsort -integer -index 0 $margins] 0]}
    return [dict create stops $count least $least failed $failed undecided $undecided]
}

# The pushed device's margin at tt and the undecided runs, from a check's report.csv
proc ::convergence::harsh_reading {text device} {
    package require csv
    set lines [split [string trim $text] \n]
    set head {rule item group judged_at corner value worst_corner least result reason}
    if {[::csv::split [lindex $lines 0]] ne $head} {error "report.csv does not start with its header"}
    set margin {}
    set seen 0
    set undecided {}
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != [llength $head]} {error "unread report.csv line: '$line'"}
        lassign $fields rule item group judged_at corner value
        if {$rule eq "run"} {
            lappend undecided "$item $judged_at at $corner: [lindex $fields end]"
        } elseif {$rule eq "saturation" && $item eq $device && $corner eq "tt"} {
            incr seen
            if {$value ne "" && ![string is double -strict $value]} {error "margin of $device at tt reads '$value'"}
            set margin $value
        }
    }
    if {$seen != 1} {error "report.csv has $seen rows of $device at tt, not one"}
    return [dict create margin $margin undecided $undecided]
}

# Misses of the harsh trees: tree -> reading, where a reading that could not be made is 'undecided'
proc ::convergence::harsh_verdict {harsh} {
    set misses {}
    dict for {tree reading} $harsh {
        if {$reading eq "undecided"} {
            lappend misses "harsh $tree is undecided"
            continue
        }
        foreach run [dict get $reading undecided] {lappend misses "harsh $tree: run $run"}
        set margin [dict get $reading margin]
        if {$margin eq ""} {
            lappend misses "harsh $tree: the pushed device is undecided at tt"
        } elseif {[::nersize::rules::saturated $margin]} {
            lappend misses [format "harsh %s: the pushed device passes at tt with %.0f mV" $tree [expr {1000 * $margin}]]
        }
    }
    return $misses
}

# One signoff sim run line of a bench at a corner: {1 MESSAGE} for a stop,
# {0 VALUE} for a run that printed its figure
proc ::convergence::sim_run {text bench corner figure} {
    set head "$bench $corner: "
    set found {}
    foreach line [split $text \n] {
        if {[string first $head $line] == 0} {
            lappend found [string range $line [string length $head] end]
        }
    }
    if {[llength $found] != 1} {error "[llength $found] run lines of $bench at $corner, not one"}
    set body [lindex $found 0]
    if {[regexp {^ngspice: (.+)$} $body -> message]} {
        return [list 1 [stop_reason $message]]
    }
    foreach pair [split $body ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] && $name eq $figure
                && [string is double -strict $value]} {
            return [list 0 $value]
        }
    }
    error "the run of $bench at $corner shows neither $figure nor an ngspice error: '$body'"
}

proc ::convergence::stop_reason {message} {
    if {[regexp {Timestep too small; time = ([^,]+),.*trouble with node "([^"]+)"} $message -> time node]
            && [string is double -strict $time]} {
        return [format "Timestep too small at %.3f us on %s" [expr {$time * 1e6}] $node]
    }
    return [string trim [regsub {; see .*$} $message {}]]
}

# Failed runs in the error that the pool raises for a job
proc ::convergence::pool_failures {job planned message} {
    set lines [split $message \n]
    set head "$job: "
    set first [lindex $lines 0]
    if {[string first $head $first] != 0
            || ![regexp {^(\d+) of (\d+) runs failed$} [string range $first [string length $head] end] -> count of]} {
        error "$job: unread pool error: '$first'"
    }
    if {$of != $planned} {error "$job: $count of $of runs failed, but $planned were planned"}
    if {$count < 1 || [llength $lines] - 1 != $count} {
        error "$job: $count of $of runs failed, with [expr {[llength $lines] - 1}] failed decks named"
    }
    return $count
}

# Verdict

# resized: tree -> side -> stops; recorded: stop -> side -> 0 or 1. Anything else is undecided.
# Returns the misses, so an empty list is a pass.
proc ::convergence::verdict {resized recorded} {
    variable sides
    set misses {}
    set baseline_stops 0
    if {![dict size $resized]} {lappend misses "no resized tree was run"}
    dict for {tree results} $resized {
        foreach side $sides {
            set stops [expr {[dict exists $results $side] ? [dict get $results $side] : ""}]
            if {![string is integer -strict $stops] || $stops < 0} {
                lappend misses "resized $tree on the $side tree is undecided"
            } elseif {$side eq "mended" && $stops} {
                lappend misses "resized $tree: the mended tree has $stops stopped runs"
            } elseif {$side eq "baseline" && $stops} {
                incr baseline_stops
            }
        }
    }
    if {[dict size $resized] && !$baseline_stops} {
        lappend misses "the baseline stops on no resized tree, so the resized trees show nothing"
    }

    if {![dict size $recorded]} {lappend misses "no recorded stop was run"}
    dict for {stop results} $recorded {
        foreach side $sides {
            set stopped [expr {[dict exists $results $side] ? [dict get $results $side] : ""}]
            if {$stopped ni {0 1}} {
                lappend misses "recorded stop $stop on the $side tree is undecided"
            } elseif {$side eq "mended" && $stopped} {
                lappend misses "recorded stop $stop: the mended tree still stops"
            } elseif {$side eq "baseline" && !$stopped} {
                lappend misses "recorded stop $stop: the baseline runs, so the stop is not reproduced"
            }
        }
    }
    return $misses
}

# Trees

# Index of a device's instance line in a sheet
proc ::convergence::sheet_line {sheet lines device} {
    set hits {}
    set index 0
    foreach line $lines {
        if {[string match "C *" $line] && [string first "\{name=$device " $line] >= 0} {lappend hits $index}
        incr index
    }
    if {[llength $hits] != 1} {error "$sheet holds [llength $hits] instances $device, not one"}
    return [lindex $hits 0]
}

# Scales w= of the named instances of a sheet and returns device -> new width
proc ::convergence::resize {sheet devices scale} {
    set lines [split [read_file $sheet] \n]
    set widths {}
    foreach device $devices {
        set index [sheet_line $sheet $lines $device]
        set line [lindex $lines $index]
        if {![regexp { w=([0-9.]+)u } $line -> width]} {error "$device of $sheet has no w in um"}
        set width [format %gu [expr {$width * $scale}]]
        regsub { w=[0-9.]+u } $line " w=$width " line
        lset lines $index $line
        dict set widths $device $width
    }
    write_file $sheet [join $lines \n]
    return $widths
}

# Sets w= and l= of the named instances of a sheet
proc ::convergence::size {sheet devices width length} {
    set lines [split [read_file $sheet] \n]
    foreach device $devices {
        set index [sheet_line $sheet $lines $device]
        set line [lindex $lines $index]
        if {![regexp { w=[0-9.]+u } $line] || ![regexp { l=[0-9.]+u } $line]} {
            error "$device of $sheet has no w and l in um"
        }
        regsub { w=[0-9.]+u } $line " w=$width " line
        regsub { l=[0-9.]+u } $line " l=$length " line
        lset lines $index $line
    }
    write_file $sheet [join $lines \n]
}

proc ::convergence::netlist_instance {circuits cell device} {
    foreach instance [::nersize::netlist::instances $circuits $cell] {
        if {[string equal -nocase [dict get $instance name] X$device]} {return $instance}
    }
    error "the netlist's $cell has no X$device"
}

# Checks that the exported netlist holds each device's new value of one parameter (w or l)
proc ::convergence::exported {tree cell key values} {
    set circuits [::nersize::netlist::read [file join $tree build netlist rc_oscillator.spice]]
    dict for {device wanted} $values {
        set params [dict get [netlist_instance $circuits $cell $device] params]
        set found [expr {[dict exists $params $key] ? [dict get $params $key] : "none"}]
        if {[catch {::nersize::netlist::value $found} value]
                || abs($value - [::nersize::netlist::value $wanted]) > 1e-12} {
            error "$tree: the netlist's $cell.X$device has $key=$found, not $wanted"
        }
    }
}

# The pull-up that each side must hold: one 80u device, or two 40u devices in series
proc ::convergence::pull_up {tree side} {
    set circuits [::nersize::netlist::read [file join $tree build netlist rc_oscillator.spice]]
    set lengths {}
    foreach instance [::nersize::netlist::instances $circuits bias] {
        set name [string tolower [dict get $instance name]]
        if {$name in {xm5 xm6}} {dict set lengths $name [dict get $instance params l]}
    }
    set wanted [expr {$side eq "mended" ? {xm5 80u} : {xm5 40u xm6 40u}}]
    if {$lengths ne $wanted} {
        error "$tree: the bias cell's pull-up is {$lengths}, not the $side tree's {$wanted}"
    }
}

# The sources are copied once, so that every tree is made from the same files even
# while the working tree changes during the run. tar rather than git ls-files, so that
# an exported tree serves as well as a clone.
proc ::convergence::snapshot {} {
    variable folder
    set tracked [file join $folder tracked]
    file delete -force $tracked
    file mkdir $tracked
    exec tar -C . --exclude=./build --exclude=./.git -cf - . | tar -C $tracked -xf -
}

# A copy of the tracked files, the baseline with the stacked pull-up
proc ::convergence::copy {name side} {
    variable folder
    variable patch
    set tree [file join $folder $name]
    file delete -force $tree
    file mkdir $tree
    exec cp -a [file join $folder tracked]/. $tree
    if {$side eq "baseline"} {
        exec patch -s -p1 -d $tree < $patch
    }
    return $tree
}

proc ::convergence::netlists {tree side} {
    if {[catch {exec make --no-print-directory -C $tree netlist >& [file join $tree netlist.out]}]} {
        error "make netlist failed in $tree, see netlist.out there"
    }
    pull_up $tree $side
}

proc ::convergence::status {command log} {
    if {![catch {exec {*}$command >& $log}]} {return 0}
    set code $::errorCode
    if {[lindex $code 0] eq "CHILDSTATUS"} {return [lindex $code 2]}
    error "[lindex $command 0] did not run: $code"
}

# Runs

proc ::convergence::resized {side group scale} {
    variable groups
    lassign [dict get $groups $group] cell devices
    set tree [copy $side-$group-$scale $side]
    set widths [resize [file join $tree blocks/rc_oscillator/schematic/$cell.sch] $devices $scale]
    netlists $tree $side
    exported $tree $cell w $widths

    set log [file join $tree check.out]
    set code [status [list env -C $tree [info nameofexecutable] nersize/nersize check \
        blocks/rc_oscillator/problem.tcl] $log]
    if {$code ni {0 1}} {error "nersize check exited with status $code, see $log"}
    return [dict merge [check_stops [read_file $log]] [dict create widths $widths]]
}

proc ::convergence::harsh_tree {name} {
    variable harsh
    set entry [dict get $harsh $name]
    set tree [copy harsh-$name mended]
    size [file join $tree blocks/rc_oscillator/schematic/[dict get $entry cell].sch] \
        [dict get $entry devices] [dict get $entry w] [dict get $entry l]
    netlists $tree mended
    foreach key {w l} {
        set values {}
        foreach device [dict get $entry devices] {dict set values $device [dict get $entry $key]}
        exported $tree [dict get $entry cell] $key $values
    }

    set log [file join $tree check.out]
    set code [status [list env -C $tree [info nameofexecutable] nersize/nersize check \
        blocks/rc_oscillator/problem.tcl] $log]
    if {$code ni {0 1}} {error "nersize check exited with status $code, see $log"}
    set stops [check_stops [read_file $log]]
    set reading [harsh_reading [read_file [file join $tree build nersize check report.csv]] [dict get $entry pushed]]
    if {[llength [dict get $reading undecided]] != [dict get $stops stops]} {
        error "the report lists [llength [dict get $reading undecided]] undecided runs, the output [dict get $stops stops]"
    }
    return [dict merge $reading [dict create failed [dict get $stops failed]]]
}

proc ::convergence::crossing {side} {
    variable folder
    set tree [file join $folder $side]
    set log [file join $tree crossing.out]
    status [list env -C $tree signoff sim blocks/rc_oscillator/study/study.toml osc --schematic \
        --samples 0 --corner ff_bcs_cold_3v0 --out build/crossing] $log
    sim_run [read_file $log] osc ff_bcs_cold_3v0 [dict get $::convergence::recorded crossing figure]
}

proc ::convergence::temperature {side} {
    set tree [copy $side-rhigh3 $side]
    exec python3 [file join $tree tools/sheets/timing.py] \
        [file join $tree blocks/rc_oscillator/schematic/timing.sch] 3 73.72u
    netlists $tree $side
    set log [file join $tree temperature.out]
    status [list env -C $tree signoff sim signoff/rc_oscillator.toml temperature --corner ff \
        --schematic --samples 0 --out build/temperature] $log
    sim_run [read_file $log] temperature ff [dict get $::convergence::recorded temperature figure]
}

proc ::convergence::corner {files name} {
    foreach file $files {
        set data [::nersize::limits::toml $file configuration]
        foreach corner [expr {[dict exists $data corner] ? [dict get $data corner] : {}}] {
            if {[dict get $corner name] eq $name} {return $corner}
        }
    }
    error "no corner $name in [join $files {, }]"
}

proc ::convergence::nudge_deck {netlist bench corner options k} {
    set load [format %.5fp [expr {1 + $k * 1e-5}]]
    set lines [split [read_file $bench] \n]
    set hits [lsearch -all -regexp $lines {^cload out 0 1p$}]
    if {[llength $hits] != 1} {error "$bench has [llength $hits] lines 'cload out 0 1p', not one"}
    lset lines [lindex $hits 0] "cload out 0 $load"

    set deck [list "* convergence study: osc bench, load $load, [dict get $corner name], $options"]
    lappend deck {*}[::nersize::kit::corner_lines $corner]
    lappend deck ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    if {$options ne "default"} {lappend deck [dict get $::convergence::nudge_options $options]}
    lappend deck [::nersize::check::netlist_text [dict create netlist $netlist]] ""
    lappend deck {*}[lrange $lines 1 end]
    return "[join $deck \n]\n"
}

# Stopped runs of one nudge list. The pool is used rather than signoff sim, because one
# pool takes all 100 decks at once and counts its failures itself, where signoff sim would
# need a bench file and a call for each nudged load.
proc ::convergence::nudge {side corner options} {
    variable folder
    variable nudges
    variable nudge_figures
    set tree [file join $folder $side]
    set netlist [file join $tree build netlist rc_oscillator.spice]
    set bench [file join $tree blocks/rc_oscillator/benches/osc.sp]
    set runs {}
    for {set k 1} {$k <= $nudges} {incr k} {
        lappend runs [dict create name [format k%03d $k] figures $nudge_figures \
            deck [nudge_deck $netlist $bench $corner $options $k]]
    }
    set job nudge-$side-[dict get $corner name]-[string map {= _} $options]
    set pool [file join $folder pool]
    if {[catch {::nersize::pool::run $job $runs -build $pool -cache [file join $pool cache] \
            -digests [file join $pool digests]} results]} {
        write_file [file join $pool $job.failed] $results
        return [pool_failures $job $nudges $results]
    }
    if {[dict size $results] != $nudges} {error "$job: [dict size $results] results of $nudges runs"}
    return 0
}

# Table

proc ::convergence::margin_text {least} {
    if {![llength $least]} {return -}
    lassign $least margin device corner
    return "$margin $device $corner"
}

# parts: all, or harsh for the harsh trees alone
proc ::convergence::main {{parts all}} {
    variable root
    variable harsh
    variable folder
    variable sides
    variable groups
    variable scales
    variable recorded
    variable nudge_corners
    variable nudge_options
    variable nudges
    cd $root
    file delete -force [file join $folder pool]

    # the two trees, which the harsh trees alone do not need
    set undecided {}
    snapshot
    foreach side [expr {$parts eq "harsh" ? {} : $sides}] {
        if {[catch {netlists [copy $side $side] $side} message]} {
            say "error: $message"
            return 1
        }
    }

    # harsh trees
    set readings {}
    foreach name [dict keys $harsh] {
        if {[catch {harsh_tree $name} reading]} {
            say "harsh $name: undecided: $reading"
            dict set readings $name undecided
            continue
        }
        dict set readings $name $reading
        say "harsh $name: [dict get $reading failed] rules failed, [llength [dict get $reading undecided]] runs undecided"
    }
    if {$parts eq "harsh"} {
        harsh_table $readings
        return [finish [harsh_verdict $readings]]
    }

    # recorded stops
    set stops {}
    set stop_text {}
    foreach stop [dict keys $recorded] {
        foreach side $sides {
            if {[catch {$stop $side} result]} {
                dict set stops $stop $side undecided
                dict set stop_text $stop $side undecided
                lappend undecided "$stop on the $side tree: $result"
                say "$stop $side: undecided: $result"
                continue
            }
            lassign $result stopped detail
            dict set stops $stop $side $stopped
            dict set stop_text $stop $side [expr {$stopped ? "stops: $detail"
                : "runs, [dict get $recorded $stop figure] $detail"}]
            say "$stop $side: [dict get $stop_text $stop $side]"
        }
    }

    # resized trees
    set resized {}
    set resized_text {}
    dict for {group entry} $groups {
        foreach scale $scales {
            set tree "$group x$scale"
            foreach side $sides {
                if {[catch {resized $side $group $scale} result]} {
                    dict set resized $tree $side undecided
                    dict set resized_text $tree $side [list undecided -]
                    lappend undecided "$tree on the $side tree: $result"
                    say "$tree $side: undecided: $result"
                    continue
                }
                dict set resized $tree $side [dict get $result stops]
                dict set resized_text $tree $side [list [dict get $result stops] \
                    [margin_text [dict get $result least]]]
                dict set resized_text $tree widths [join [lsort -unique [dict values [dict get $result widths]]] /]
                say "$tree $side: [dict get $result stops] stops"
            }
        }
    }

    # nudge rates
    set rates {}
    foreach name $nudge_corners {
        if {[catch {corner {blocks/rc_oscillator/study/study.toml signoff/rc_oscillator.limits.toml} $name} corner]} {
            lappend undecided "corner $name: $corner"
            continue
        }
        foreach options [dict keys $nudge_options] {
            foreach side $sides {
                if {[catch {nudge $side $corner $options} count]} {
                    lappend undecided "nudges at $name, $options, on the $side tree: $count"
                    set count undecided
                } else {
                    set count $count/$nudges
                }
                dict set rates "osc $name, $options" $side $count
                say "nudges $name $options $side: $count"
            }
        }
    }

    say ""
    say "Resized trees: stops in nersize check's runs, and the least margin it printed in mV"
    say [format "%-24s %-10s %6s  %-28s %6s  %-28s" tree w mended "least margin" baseline "least margin"]
    dict for {tree entry} $resized_text {
        set widths [expr {[dict exists $entry widths] ? [dict get $entry widths] : "-"}]
        set cells {}
        foreach side $sides {
            lappend cells {*}[expr {[dict exists $entry $side] ? [dict get $entry $side] : {undecided -}}]
        }
        say [format "%-24s %-10s %6s  %-28s %6s  %-28s" $tree $widths {*}$cells]
    }
    say ""
    say "Recorded stops"
    dict for {stop entry} $recorded {
        foreach side $sides {
            say [format "%-36s %-9s %s" [dict get $entry label] $side [dict get $stop_text $stop $side]]
        }
    }
    say ""
    say "Nudge rates: stopped runs, load 1p x (1 + k 1e-5) for k = 1 to $nudges"
    say [format "%-36s %-10s %-10s" bench mended baseline]
    dict for {bench entry} $rates {
        say [format "%-36s %-10s %-10s" $bench [dict get $entry mended] [dict get $entry baseline]]
    }

    harsh_table $readings

    set misses [concat [verdict $resized $stops] [harsh_verdict $readings]]
    foreach message $undecided {lappend misses "undecided: $message"}
    return [finish $misses]
}

proc ::convergence::harsh_table {readings} {
    variable harsh
    say ""
    say "Harsh trees: the mended tree with one mirror pushed into triode, judged by nersize check"
    say [format "%-14s %-12s %-12s %10s %8s %10s" tree "w/l" pushed "tt margin" failed undecided]
    dict for {name reading} $readings {
        set entry [dict get $harsh $name]
        if {$reading eq "undecided"} {
            set cells {undecided - -}
        } else {
            set margin [dict get $reading margin]
            set cells [list [expr {$margin eq "" ? "undecided" : [format "%.0f mV" [expr {1000 * $margin}]]}] \
                [dict get $reading failed] [llength [dict get $reading undecided]]]
        }
        say [format "%-14s %-12s %-12s %10s %8s %10s" $name [dict get $entry w]/[dict get $entry l] \
            [dict get $entry pushed] {*}$cells]
        if {$reading ne "undecided"} {
            foreach run [dict get $reading undecided] {say "  undecided: $run"}
        }
    }
}

proc ::convergence::finish {misses} {
    say ""
    foreach message $misses {say "miss: $message"}
    if {[llength $misses]} {
        say "convergence: FAIL, [llength $misses] misses"
        return 1
    }
    say "convergence: PASS"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set parts [expr {[lindex $argv 0] eq "--harsh" ? "harsh" : "all"}]
    if {[llength $argv] > 1 || ([llength $argv] && $parts ne "harsh")} {
        ::convergence::say "usage: convergence.tcl ?--harsh?"
        exit 2
    }
    if {[catch {::convergence::main $parts} status]} {
        ::convergence::say "error: $status"
        exit 1
    }
    exit $status
}
