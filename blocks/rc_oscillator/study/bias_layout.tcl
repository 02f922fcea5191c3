# The bias cell's extracted resistor and VBN wiring capacitance against hand values
#   tclsh bias_layout.tcl EXTRACTED SCHEMATIC GDS OUTDIR

namespace eval ::bias_layout {
    variable study [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $study .. .. ..]]

    source [file join $study kit_resistors.tcl]
    variable kit $::kit_resistors
    variable resistor_kinds {rppd rhigh rsil}

    # conductor layers and the type names Magic's extraction file gives them
    variable layers {
        GatPoly allpoly Metal1 allm1 Metal2 allm2 Metal3 allm3
        Metal4 allm4 Metal5 allm5 TopMetal1 allm6
    }

    # The pair and start rows sit in the VSS ptap ring and the PMOS rows in the VDD ntap
    # ring, so the hand value's substrate share goes with VSS and its NWell share with VDD.
    variable wells {substrate VSS NWell VDD}

    variable limit 2.0
}
lappend auto_path [file join $::bias_layout::root nersize]
package require nersize

# Reading netlists

proc ::bias_layout::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {error "$path cannot be read"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::bias_layout::base {net} {
    regsub {__.*$} $net {}
}

# One subcircuit of a netlist: its ports, its instances as nersize reads them, its R and C
# elements and its logical lines, header first.
proc ::bias_layout::circuit {path {name bias}} {
    set circuits [::nersize::netlist::read $path]
    if {![dict exists $circuits $name]} {error "$path has no $name subcircuit"}
    set text [read_text $path]
    set inside 0
    set lines {}
    set elements {}
    foreach entry [::nersize::netlist::logical_lines $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$head eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                lappend lines $line
            }
            continue
        }
        if {$head eq ".ends"} break
        lappend lines $line
        if {[string index $head 0] ni {c r}} continue
        set element [lindex $words 0]
        if {[llength $words] < 4} {
            error "$path: line $number: $element needs two nodes and a value"
        }
        if {[catch {::nersize::netlist::value [lindex $words 3]} value]} {
            error "$path: line $number: $element: $value"
        }
        lappend elements [dict create name $element kind [string index $head 0] \
            nodes [lrange $words 1 2] value $value line $number]
    }
    set ports [dict get $circuits $name ports]
    set instances [dict get $circuits $name instances]
    set nets $ports
    foreach instance $instances {lappend nets {*}[dict get $instance nets]}
    foreach element $elements {lappend nets {*}[dict get $element nodes]}
    dict create path $path name $name ports $ports instances $instances elements $elements \
        lines $lines nets [lsort -unique $nets]
}

proc ::bias_layout::require_net {circuit net} {
    if {$net ni [dict get $circuit nets]} {
        error "[dict get $circuit path]: the [dict get $circuit name] subcircuit has no net $net"
    }
}

# Wiring capacitance of a net

# Every C element with exactly one end on the net or one of its fragments, summed and split by
# the other end's net. Elements with both ends on the net are counted apart and left out.
proc ::bias_layout::net_capacitance {circuit net} {
    set total 0.0
    set by {}
    set count 0
    set inside 0
    foreach element [dict get $circuit elements] {
        if {[dict get $element kind] ne "c"} continue
        lassign [dict get $element nodes] first second
        set on [lmap node [list $first $second] {expr {[base $node] eq $net}}]
        if {$on eq {1 1}} {
            incr inside
            continue
        }
        if {$on eq {0 0}} continue
        set other [base [expr {[lindex $on 0] ? $second : $first}]]
        set value [dict get $element value]
        set total [expr {$total + $value}]
        incr count
        if {![dict exists $by $other]} {dict set by $other 0.0}
        dict set by $other [expr {[dict get $by $other] + $value}]
    }
    if {$count == 0 || $total <= 0} {
        error "[dict get $circuit path]: no capacitor has an end on $net"
    }
    # nets the extraction ties down with Rfloat only
    set floating {}
    foreach element [dict get $circuit elements] {
        if {[string match -nocase rfloat* [dict get $element name]]} {
            lappend floating {*}[lmap node [dict get $element nodes] {base $node}]
        }
    }
    dict create total $total by $by count $count inside $inside floating [lsort -unique $floating]
}

# Resistor paths

# Nets joined by wiring resistors (Rw...) are one net for the walk.
proc ::bias_layout::groups {circuit} {
    set parent {}
    foreach net [dict get $circuit nets] {dict set parent $net $net}
    foreach element [dict get $circuit elements] {
        if {![string match -nocase rw* [dict get $element name]]} continue
        lassign [dict get $element nodes] first second
        foreach node [list $first $second] {
            if {![dict exists $parent $node]} {dict set parent $node $node}
        }
        set first [find $parent $first]
        set second [find $parent $second]
        if {$first ne $second} {dict set parent $first $second}
    }
    set groups {}
    dict for {net -} $parent {dict set groups $net [find $parent $net]}
    return $groups
}

proc ::bias_layout::find {parent net} {
    while {[dict get $parent $net] ne $net} {set net [dict get $parent $net]}
    return $net
}

# The kit resistors in series from one net to another, in order. Each unit carries its kind
# and the net it leaves by, so that a path can be split at a tap.
proc ::bias_layout::resistor_path {circuit {from s} {to VSS} {kinds rppd}} {
    variable resistor_kinds
    set groups [groups $circuit]
    set path [dict get $circuit path]
    set net [dict get $groups $from]
    set end [dict get $groups $to]
    set resistors [lmap instance [dict get $circuit instances] {
        if {[dict get $instance model] ni $resistor_kinds} continue
        set instance
    }]
    set passed {}
    set units {}
    while {$net ne $end} {
        set next {}
        foreach instance $resistors {
            set ends [lmap node [lrange [dict get $instance nets] 0 1] {dict get $groups $node}]
            if {[dict get $instance name] ni $passed && $net in $ends} {
                lappend next [list $instance $ends]
            }
        }
        if {[llength $next] != 1} {
            error "$path: the path from $from leaves net $net by [llength $next] resistors, not one"
        }
        lassign [lindex $next 0] instance ends
        set name [dict get $instance name]
        set model [dict get $instance model]
        if {$model ni $kinds} {
            error "$path: $name on the path is a $model, not [join $kinds { or }]"
        }
        set params [dict get $instance params]
        set unit [dict create name $name model $model postsim 0]
        foreach key {w l} {
            if {![dict exists $params $key]} {error "$path: $name has no $key"}
            if {[catch {::nersize::netlist::value [dict get $params $key]} value]} {
                error "$path: $name: $value"
            }
            dict set unit $key [expr {$value * 1e6}]
        }
        foreach {key plain} {m 1 b 0} {
            if {[dict exists $params $key] && [dict get $params $key] != $plain} {
                error "$path: $name has $key=[dict get $params $key], which the hand value does not take"
            }
        }
        if {[dict exists $params postsim]} {
            if {![string is double -strict [dict get $params postsim]]} {
                error "$path: $name has postsim=[dict get $params postsim], which is not a number"
            }
            dict set unit postsim [dict get $params postsim]
        }
        lappend passed $name
        set others [lsearch -inline -all -exact -not $ends $net]
        if {![llength $others]} {error "$path: $name has both ends on one net"}
        set net [lindex $others 0]
        dict set unit to [base $net]
        lappend units $unit
    }
    if {![llength $units]} {error "$path: $from and $to are one net"}
    return $units
}

# Hand values in Ohm: the plain sheet sum, the sum with the width offset and both ends as
# the schematic gets them, and the sum with the ends each unit's postsim gives.
proc ::bias_layout::hand_resistance {units} {
    variable kit
    set plain 0.0
    set schematic 0.0
    set modelled 0.0
    foreach unit $units {
        dict with kit [dict get $unit model] {}
        set w [dict get $unit w]
        set l [dict get $unit l]
        set body [expr {$rsh * $l / ($w + $dw)}]
        set end [expr {$rz - ([dict get $unit postsim] > 0 ? $rqrc : 0.0)}]
        set plain [expr {$plain + $rsh * $l / $w}]
        set schematic [expr {$schematic + $body + 2.0 * $rz / $w}]
        set modelled [expr {$modelled + $body + 2.0 * $end / $w}]
    }
    dict create plain $plain schematic $schematic modelled $modelled
}

# ngspice runs

# Devices other than kit resistors with a terminal on s, which are off in these runs
proc ::bias_layout::devices_on_s {circuit} {
    variable resistor_kinds
    set groups [groups $circuit]
    set s [dict get $groups s]
    set found {}
    foreach instance [dict get $circuit instances] {
        if {[dict get $instance model] in $resistor_kinds} continue
        foreach net [dict get $instance nets] {
            if {[dict exists $groups $net] && [dict get $groups $net] eq $s} {
                lappend found [dict get $instance name]
                break
            }
        }
    }
    return $found
}

# An op deck at tt around the circuit's own lines, less the dropped elements. Ports lists the
# subcircuit's ports, which may add internal nets, and nodes the deck's nets on them.
proc ::bias_layout::op_deck {circuit title ports nodes sources prints {dropped {}}} {
    set name [dict get $circuit name]
    set corner [dict create name tt process tt res typ cap typ]
    set lines [list "* $title" {*}[::nersize::kit::corner_lines $corner]]
    set words [regexp -all -inline {\S+} [lindex [dict get $circuit lines] 0]]
    set defaults [lsearch -all -inline -glob $words *=*]
    lappend lines ".subckt $name $ports $defaults"
    foreach line [lrange [dict get $circuit lines] 1 end] {
        if {[lindex [regexp -inline {\S+} $line] 0] in $dropped} continue
        lappend lines $line
    }
    lappend lines ".ends $name" "X$name $nodes $name" {*}$sources .control "set numdgt=10" op
    foreach print $prints {lappend lines "print $print"}
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

proc ::bias_layout::deck {circuit volts dropped} {
    set ports [dict get $circuit ports]
    foreach port $ports {
        if {$port ni {VBN VDD VSS s}} {
            error "[dict get $circuit path]: bias has a port $port, which these runs do not drive"
        }
    }
    if {"s" ni $ports} {lappend ports s}
    set nodes [lmap port $ports {
        dict get {VBN vbn VDD vdd VSS 0 s s} $port
    }]
    op_deck $circuit "bias: s to VSS at $volts V, VDD, VBN and VSS at 0" $ports $nodes \
        [list "Vvdd vdd 0 0" "Vvbn vbn 0 0" "Vs s 0 $volts"] {i(vs)} $dropped
}

# ngspice on one deck in its own folder: the run's output, deck and log
proc ::bias_layout::simulate {folder name text} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [::nersize::kit::spiceinit]
    close $channel
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set failed [catch {exec env -C $folder HOME=$folder PDK=$::nersize::kit::name \
        ngspice -b [file tail $deck] </dev/null 2>@1} output]
    set log [file join $folder $name.out]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$failed} {error "$deck: ngspice failed, see $log"}
    foreach line [split $output \n] {
        if {[regexp -nocase {\merror\M} $line] || [string match "*Transient op started*" $line]} {
            error "$deck: ngspice reports '[string trim $line]', see $log"
        }
    }
    dict create output $output deck $deck log $log
}

# A value that the run printed as 'name = value', or the empty string
proc ::bias_layout::printed {run name} {
    foreach line [split [dict get $run output] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name
                && [string is double -strict $value]} {
            return $value
        }
    }
    return ""
}

# Current into s in A, from one op in its own folder
proc ::bias_layout::run {folder name text} {
    set result [simulate $folder $name $text]
    set current [printed $result i(vs)]
    if {$current eq "" || $current == 0} {
        error "[dict get $result deck]: ngspice printed no current into s, see [dict get $result log]"
    }
    return [expr {-$current}]
}

# R at 1 V, at 0.5 V, and at 1 V with the devices on s taken out
proc ::bias_layout::measure {circuit folder tag} {
    set dropped [devices_on_s $circuit]
    set result [dict create devices $dropped]
    foreach {key volts drop} {full 1.0 0 half 0.5 0 bare 1.0 1} {
        set text [deck $circuit $volts [expr {$drop ? $dropped : {}}]]
        set current [run [file join $folder ${tag}_$key] ${tag}_$key $text]
        dict set result $key [dict create volts $volts current $current resistance [expr {$volts / abs($current)}]]
    }
    return $result
}

# Geometry and the extraction file

proc ::bias_layout::net_geometry {gds {net VBN}} {
    variable study
    if {![file isfile $gds] || ![file readable $gds]} {error "$gds cannot be read"}
    set script [file join $study net_geometry.py]
    if {[catch {exec klayout -b -r $script -rd gds=$gds -rd net=$net 2>@1} output]} {
        set message [lsearch -inline -glob [split $output \n] error:*]
        if {$message eq ""} {set message [string trim $output]}
        error "net_geometry.py: [regsub {^error: } $message {}]"
    }
    set layers {}
    set overlaps {}
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            layer {
                set figures {}
                foreach word [lrange $words 2 end] {
                    lassign [split $word =] key value
                    dict set figures $key $value
                }
                foreach key {area perimeter open_area well_area well_perimeter device_area} {
                    if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
                        error "$gds: the tracer's line '$line' has no number for $key"
                    }
                }
                dict set layers [lindex $words 1] $figures
            }
            overlap {
                lassign $words - side layer other net area
                if {[llength $words] != 6 || $side ni {above below} || ![string is double -strict $area]} {
                    error "$gds: the tracer's line '$line' cannot be read"
                }
                lappend overlaps [dict create side $side layer $layer other $other net $net area $area]
            }
        }
    }
    if {![dict size $layers]} {error "$gds: the tracer found no shapes of $net"}
    dict create layers $layers overlaps $overlaps
}

# Area, perimeter and overlap coefficients of the () variants, in aF/um2 and aF/um
proc ::bias_layout::coefficients {path} {
    set text [read_text $path]
    set active 1
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [regsub {#.*$} $line {}]]
        switch -- [lindex $words 0] {
            variants {
                set names [split [join [lrange $words 1 end] ""] ,]
                set active [expr {"()" in $names || "*" in $names}]
            }
            defaultareacap - defaultperimeter {
                if {$active && [llength $words] == 4} {
                    dict set found [lindex $words 0] [lindex $words 1] [lindex $words 3]
                }
            }
            defaultoverlap {
                if {$active && [llength $words] == 6} {
                    dict set found overlap "[lindex $words 1] [lindex $words 3]" [lindex $words 5]
                }
            }
        }
    }
    return $found
}

proc ::bias_layout::coefficient {table kind key path} {
    if {![dict exists $table $kind $key]} {error "$path has no $kind for $key"}
    dict get $table $kind $key
}

# Hand values in aF: everything to the substrate, and the second figure where each part of
# VBN over or under another conductor couples to that conductor instead
proc ::bias_layout::hand_capacitance {geometry table path} {
    variable layers
    variable wells
    set substrate 0.0
    set with 0.0
    set rows {}
    set substrate_net [dict get $wells substrate]
    set well_net [dict get $wells NWell]
    set by [dict create $substrate_net 0.0 $well_net 0.0]
    dict for {layer figures} [dict get $geometry layers] {
        if {![dict exists $layers $layer]} {error "the tracer gave an unknown layer $layer"}
        set type [dict get $layers $layer]
        set area_cap [coefficient $table defaultareacap $type $path]
        set edge_cap [coefficient $table defaultperimeter $type $path]
        dict with figures {}
        set plain [expr {$area * $area_cap + $perimeter * $edge_cap}]
        set well [expr {$well_area * $area_cap + $well_perimeter * $edge_cap}]
        set open [expr {$open_area * $area_cap + $perimeter * $edge_cap}]
        set substrate [expr {$substrate + $plain}]
        set with [expr {$with + $open}]
        dict set by $well_net [expr {[dict get $by $well_net] + $well}]
        dict set by $substrate_net [expr {[dict get $by $substrate_net] + $open - $well}]
        lappend rows [dict merge $figures [dict create layer $layer plain $plain device_cap \
            [expr {$device_area * $area_cap}]]]
    }
    set couplings {}
    foreach overlap [dict get $geometry overlaps] {
        dict with overlap {}
        set pair [expr {$side eq "below" ? "$layer $other" : "$other $layer"}]
        set key [lmap name $pair {dict get $layers $name}]
        set cap [expr {$area * [coefficient $table overlap $key $path]}]
        set with [expr {$with + $cap}]
        if {![dict exists $by $net]} {dict set by $net 0.0}
        dict set by $net [expr {[dict get $by $net] + $cap}]
        lappend couplings [dict merge $overlap [dict create cap $cap]]
    }
    dict create substrate $substrate with $with by $by rows $rows couplings $couplings
}

# Verdicts

# Difference of extracted against hand in percent, and its verdict
proc ::bias_layout::verdict {extracted hand} {
    variable limit
    set difference [expr {100.0 * ($extracted - $hand) / $hand}]
    if {abs($difference) <= $limit + 1e-9} {
        set words "within [format %g $limit] %"
    } else {
        set words [format "differs by %.1f %%" [expr {abs($difference)}]]
    }
    list $difference $words
}

proc ::bias_layout::row {figure unit extracted hand} {
    if {$hand <= 0 || $extracted <= 0} {error "$figure: no figure to compare ($extracted against $hand)"}
    lassign [verdict $extracted $hand] difference words
    list $figure $unit $extracted $hand $difference $words
}

# Report

proc ::bias_layout::kohm {ohm} {format %.3f [expr {$ohm / 1e3}]}
proc ::bias_layout::ff {value} {format %.2f $value}

proc ::bias_layout::write_report {path inputs rows resistor extracted hand} {
    variable wells
    set lines {}
    lappend lines "# Bias cell layout against hand values" ""
    lappend lines "The bias cell's rppd resistor runs from s to VSS in [llength [dict get $resistor units]] units.\
        VBN, the cell's output, carries the decoupling capacitor and the gates of the NMOS pair and the start-up devices.\
        Magic's extraction of the layout is set here against figures worked from the kit's models\
        and from the drawn geometry." ""
    lappend lines "## Inputs" "" "| Input | Path |" "|---|---|"
    foreach {name value} $inputs {lappend lines "| $name | `$value` |"}

    lappend lines "" "## Results" "" {*}[table_lines $rows]

    lappend lines "" "## Resistor" ""
    lappend lines "The hand values take each unit's w and l as Magic measured them in the extraction." \
        "The plain figure is the sheet resistance times the squares. The second adds the model's\
        width offset of 12 nm and 35 Ohm um at each end, as the schematic's units are modelled.\
        The extracted units carry postsim=1, which takes rqrc = 4.5 Ohm um off each end because\
        the extraction is expected to bring the heads' contacts and metal in as wiring.\
        The third figure is the sum with those shorter ends, so the extracted value's excess over it\
        is the wiring Magic found on the path." ""
    lappend lines "| Unit | w (um) | l (um) | postsim |" "|---|---:|---:|---:|"
    foreach unit [dict get $resistor units] {
        lappend lines [format "| %s | %g | %g | %s |" [dict get $unit name] [dict get $unit w] \
            [dict get $unit l] [dict get $unit postsim]]
    }
    set schematic [dict get $resistor schematic full resistance]
    set reference [dict get $resistor hand schematic]
    lappend lines "" [format "The schematic netlist's own run gives %s kOhm, %+.4f %% from the second hand figure,\
        which checks the reading of the model." [kohm $schematic] [expr {100.0 * ($schematic - $reference) / $reference}]]
    lappend lines "" "Each netlist was run at 1 V on s, at 0.5 V, and at 1 V with the devices on s taken out\
        (VDD, VBN and VSS at 0, typical models, 27 degC)." ""
    lappend lines "| Netlist | Devices on s | R at 1 V (kOhm) | R at 0.5 V (kOhm) | R without the devices (kOhm) | Share of the devices (ppm) |" \
        "|---|---|---:|---:|---:|---:|"
    foreach tag {extracted schematic} {
        set runs [dict get $resistor $tag]
        set full [dict get $runs full current]
        set bare [dict get $runs bare current]
        lappend lines [format "| %s | %s | %s | %s | %s | %.3f |" $tag [join [dict get $runs devices] ", "] \
            [format %.4f [expr {[dict get $runs full resistance] / 1e3}]] \
            [format %.4f [expr {[dict get $runs half resistance] / 1e3}]] \
            [format %.4f [expr {[dict get $runs bare resistance] / 1e3}]] \
            [expr {1e6 * ($full - $bare) / $full}]]
    }

    lappend lines "" "## VBN capacitance" ""
    lappend lines "The extracted figure sums every wiring capacitor with exactly one end on VBN or one of its fragments\
        ([dict get $extracted count] capacitors, [dict get $extracted inside] between two VBN fragments left out).\
        The hand figures take the tracer's area and perimeter of VBN on each layer with Magic's\
        defaultareacap and defaultperimeter. Gate poly over Activ and TopMetal1 over MIM are left out,\
        because the transistor and capacitor models hold them. The figure with overlaps counts the part\
        of VBN that lies over or under another net's conductor with defaultoverlap instead of the area\
        coefficient, and it leaves out the area over VBN's own shapes." ""
    lappend lines "| Layer | Area (um2) | Perimeter (um) | Open area (um2) | Over NWell (um2) | Left to the device (um2) | To substrate (fF) |" \
        "|---|---:|---:|---:|---:|---:|---:|"
    foreach entry [dict get $hand rows] {
        dict with entry {}
        lappend lines [format "| %s | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f |" $layer $area $perimeter \
            $open_area $well_area $device_area [expr {$plain / 1e3}]]
    }
    lappend lines "" "| VBN on | Over or under | Net | Area (um2) | Coupling (fF) |" "|---|---|---|---:|---:|"
    set ranked [lsort -real -decreasing -index 0 [lmap coupling [dict get $hand couplings] {
        list [dict get $coupling cap] $coupling
    }]]
    foreach pair $ranked {
        set coupling [lindex $pair 1]
        dict with coupling {}
        lappend lines [format "| %s | %s %s | %s | %.3f | %.3f |" $layer $side $other $net $area [expr {$cap / 1e3}]]
    }

    lappend lines "" "By the other net, the extraction against the hand figure with overlaps.\
        The hand figure's substrate share is listed under [dict get $wells substrate]\
        and its NWell share under [dict get $wells NWell]." ""
    lappend lines "| Net | Extracted (fF) | Hand (fF) |" "|---|---:|---:|"
    set nets [lsort -unique [concat [dict keys [dict get $extracted by]] [dict keys [dict get $hand by]]]]
    foreach net $nets {
        set value [expr {[dict exists $extracted by $net] ? [dict get $extracted by $net] * 1e15 : 0.0}]
        set reference [expr {[dict exists $hand by $net] ? [dict get $hand by $net] / 1e3 : 0.0}]
        set name [expr {$net in [dict get $extracted floating] ? "$net (floating)" : $net}]
        lappend lines [format "| %s | %.3f | %.3f |" $name $value $reference]
    }
    # the difference, part by part
    set gate 0.0
    foreach entry [dict get $hand rows] {
        if {[dict get $entry layer] eq "GatPoly"} {set gate [expr {[dict get $entry device_cap] / 1e3}]}
    }
    set signal 0.0
    foreach net $nets {
        if {$net in [dict values $wells]} continue
        set value [expr {[dict exists $extracted by $net] ? [dict get $extracted by $net] * 1e15 : 0.0}]
        set reference [expr {[dict exists $hand by $net] ? [dict get $hand by $net] / 1e3 : 0.0}]
        set signal [expr {$signal + $value - $reference}]
    }
    set total [expr {[dict get $extracted total] * 1e15}]
    set with [expr {[dict get $hand with] / 1e3}]
    set rest [expr {$total - $with - $gate - $signal}]
    lappend lines "" "The difference splits into three parts.\
        Magic gives the gate poly over Activ the poly's area coefficient as well, which the hand figures\
        leave to the transistor model. Magic counts sidewall coupling between neighbours on one layer\
        and fringe onto other nets, which the hand figures do not, so the other nets take more than\
        their overlaps. The rest is on VSS and VDD. It is mostly fringe from the edges of the TopMetal1\
        plate down to the Metal5 bottom plate. That field lies inside the capacitor, and the capacitor's\
        model already counts 40 aF per um of MIM edge." ""
    lappend lines "| Part | fF |" "|---|---:|"
    lappend lines [format "| Hand, with overlaps | %.2f |" $with]
    lappend lines [format "| Gate poly over Activ at the poly's area coefficient | %.2f |" $gate]
    lappend lines [format "| Other nets beyond their overlaps | %.2f |" $signal]
    lappend lines [format "| Rest, on VSS and VDD | %.2f |" $rest]
    lappend lines [format "| Extracted | %.2f |" $total]

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::bias_layout::display {unit value} {
    switch -- $unit {
        kOhm {return [kohm $value]}
        % {return [format %.3f $value]}
        "" {return [format %.5f $value]}
    }
    return [ff $value]
}

# A figure with its unit, or alone if it is a plain ratio
proc ::bias_layout::label {figure unit} {
    expr {$unit eq "" ? $figure : "$figure ($unit)"}
}

proc ::bias_layout::table_lines {rows} {
    set lines {"| Figure | Extracted | Hand | Difference | Verdict |" "|---|---:|---:|---:|---|"}
    foreach row $rows {
        lassign $row figure unit value reference difference words
        lappend lines [format "| %s | %s | %s | %+.2f %% | %s |" [label $figure $unit] \
            [display $unit $value] [display $unit $reference] $difference $words]
    }
    return $lines
}

proc ::bias_layout::print_table {rows} {
    puts [format "%-42s %10s %10s %11s  %s" figure extracted hand difference verdict]
    foreach row $rows {
        lassign $row figure unit value reference difference words
        puts [format "%-42s %10s %10s %+9.2f %%  %s" [label $figure $unit] \
            [display $unit $value] [display $unit $reference] $difference $words]
    }
}

proc ::bias_layout::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh bias_layout.tcl EXTRACTED SCHEMATIC GDS OUTDIR"
    }
    lassign $arguments extracted_path schematic_path gds outdir
    file delete [file join $outdir bias_layout.md]

    # netlists first, so that a bad input fails before any run
    set extracted [circuit $extracted_path]
    set schematic [circuit $schematic_path]
    foreach circuit [list $extracted $schematic] {
        require_net $circuit s
        require_net $circuit VSS
        require_net $circuit VBN
    }
    set capacitance [net_capacitance $extracted VBN]
    set units [resistor_path $extracted]
    set hand_r [hand_resistance $units]
    set techfile [file join [::nersize::kit::root] libs.tech magic ihp-sg13g2-extract.tech]
    set table [coefficients $techfile]
    set geometry [net_geometry $gds]
    set hand_c [hand_capacitance $geometry $table $techfile]

    file mkdir $outdir
    set runs [file join $outdir runs]
    file delete -force $runs
    set resistor [dict create units $units hand $hand_r \
        extracted [measure $extracted $runs extracted] schematic [measure $schematic $runs schematic]]
    set r_extracted [dict get $resistor extracted full resistance]

    set rows [list \
        [row "R s to VSS, plain sheet" kOhm $r_extracted [dict get $hand_r plain]] \
        [row "R s to VSS, width offset and ends" kOhm $r_extracted [dict get $hand_r schematic]]]
    if {[dict get $hand_r modelled] != [dict get $hand_r schematic]} {
        lappend rows [row "R s to VSS, postsim ends" kOhm $r_extracted [dict get $hand_r modelled]]
    }
    set c_extracted [expr {[dict get $capacitance total] * 1e15}]
    lappend rows \
        [row "C VBN wiring, to substrate" fF $c_extracted [expr {[dict get $hand_c substrate] / 1e3}]] \
        [row "C VBN wiring, with overlaps" fF $c_extracted [expr {[dict get $hand_c with] / 1e3}]]

    print_table $rows
    set inputs [list "Extracted netlist" $extracted_path "Schematic netlist" $schematic_path \
        GDS $gds "Extraction coefficients" $techfile]
    write_report [file join $outdir bias_layout.md] $inputs $rows $resistor $capacitance $hand_c
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::bias_layout::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
