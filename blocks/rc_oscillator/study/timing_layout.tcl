# The timing cell's extracted R_T, divider and tap wiring capacitance against hand values
#   tclsh timing_layout.tcl EXTRACTED SCHEMATIC GDS OUTDIR

source [file join [file dirname [file normalize [info script]]] bias_layout.tcl]

namespace eval ::timing_layout {
    # the bias of study/timing_dc.sp: VDD and DRV high, RAMP held at 0
    variable volts 3.3
    variable kinds {rppd rhigh}
    variable nets {RAMP VH VL}
}

# Resistor paths

# The units of a path after the one that leaves by net, or an error if the path never meets it
proc ::timing_layout::after_net {units net what} {
    set index [lsearch -exact [lmap unit $units {dict get $unit to}] $net]
    if {$index < 0 || $index == [llength $units] - 1} {
        error "$what does not pass $net"
    }
    lrange $units [expr {$index + 1}] end
}

proc ::timing_layout::paths {circuit} {
    variable kinds
    set path [dict get $circuit path]
    set timing [::bias_layout::resistor_path $circuit DRV RAMP $kinds]
    set divider [::bias_layout::resistor_path $circuit VDD VSS $kinds]
    dict create timing $timing divider $divider \
        rhigh [after_net $timing t8 "$path: R_T from DRV to RAMP"] \
        below_vh [after_net $divider VH "$path: the divider from VDD to VSS"] \
        below_vl [after_net $divider VL "$path: the divider from VDD to VSS"]
}

# Hand values with the ends each unit's postsim gives: R_T and the divider in Ohm, the
# rhigh share in percent and the two taps as parts of VDD
proc ::timing_layout::hand {paths} {
    set sums {}
    foreach key {timing divider rhigh below_vh below_vl} {
        dict set sums $key [::bias_layout::hand_resistance [dict get $paths $key]]
    }
    set figures {}
    foreach kind {plain schematic modelled} {
        lassign [lmap key {timing divider rhigh below_vh below_vl} {dict get $sums $key $kind}] \
            timing divider rhigh below_vh below_vl
        dict set figures $kind [dict create timing $timing divider $divider \
            share [expr {100.0 * $rhigh / $timing}] vh [expr {$below_vh / $divider}] \
            vl [expr {$below_vl / $divider}]]
    }
    return $figures
}

# ngspice run

proc ::timing_layout::deck {circuit} {
    variable volts
    set ports [dict get $circuit ports]
    foreach port $ports {
        if {$port ni {DRV RAMP VH VL VDD VSS}} {
            error "[dict get $circuit path]: timing has a port $port, which this run does not drive"
        }
    }
    if {"t8" ni $ports} {lappend ports t8}
    set nodes [lmap port $ports {
        dict get {DRV drv RAMP ramp VH vh VL vl VDD vdd VSS 0 t8 t8} $port
    }]
    ::bias_layout::op_deck $circuit "timing: VDD and DRV at $volts V, RAMP and VSS at 0" $ports $nodes \
        [list "Vvdd vdd 0 $volts" "Vdrv drv 0 $volts" "Vramp ramp 0 0"] \
        {i(vdrv) i(vvdd) v(vh) v(vl) v(t8)}
}

# R_T and the divider in Ohm, the rhigh share in percent and the taps as parts of VDD
proc ::timing_layout::measure {circuit folder tag} {
    variable volts
    set run [::bias_layout::simulate [file join $folder $tag] $tag [deck $circuit]]
    set values {}
    foreach name {i(vdrv) i(vvdd) v(vh) v(vl) v(t8)} {
        set value [::bias_layout::printed $run $name]
        if {$value eq ""} {
            error "[dict get $run deck]: ngspice printed no $name, see [dict get $run log]"
        }
        lappend values $value
    }
    lassign $values drive supply vh vl t8
    if {$drive >= 0 || $supply >= 0} {
        error "[dict get $run deck]: no current flows from DRV or VDD, see [dict get $run log]"
    }
    dict create timing [expr {-$volts / $drive}] divider [expr {-$volts / $supply}] \
        share [expr {100.0 * $t8 / $volts}] vh [expr {$vh / $volts}] vl [expr {$vl / $volts}]
}

# Capacitance parts

# The extracted figure less the hand figure, split three ways: other nets beyond what the
# hand figure gives them, the floating nets, and VSS. Values in fF, with the other net that
# takes the most.
proc ::timing_layout::parts {extracted hand} {
    set substrate [dict get $::bias_layout::wells substrate]
    set floating [dict get $extracted floating]
    set nets [lsort -unique [concat [dict keys [dict get $extracted by]] [dict keys [dict get $hand by]]]]
    set others 0.0
    set bodies 0.0
    set rest 0.0
    set largest ""
    set most 0.0
    foreach net $nets {
        set value [expr {[dict exists $extracted by $net] ? [dict get $extracted by $net] * 1e15 : 0.0}]
        set reference [expr {[dict exists $hand by $net] ? [dict get $hand by $net] / 1e3 : 0.0}]
        set excess [expr {$value - $reference}]
        if {$net eq $substrate} {
            set rest $excess
        } elseif {$net in $floating} {
            set bodies [expr {$bodies + $excess}]
        } else {
            set others [expr {$others + $excess}]
            if {$largest eq "" || $excess > $most} {
                set largest $net
                set most $excess
            }
        }
    }
    dict create others $others bodies $bodies rest $rest largest $largest most $most
}

# Report

proc ::timing_layout::write_report {path inputs rows paths hand measured capacitance} {
    set lines {}
    lappend lines "# Timing cell layout against hand values" ""
    lappend lines "R_T runs from DRV through t8 to RAMP in [llength [dict get $paths timing]] units,\
        [llength [dict get $paths rhigh]] of them rhigh after t8.\
        The divider holds [llength [dict get $paths divider]] rppd units from VDD to VSS with taps at VH and VL.\
        C_T sits on RAMP, and each divider segment has its own decoupling capacitor.\
        Magic's extraction of the layout is set here against figures worked by hand\
        from the kit's models and from the drawn geometry." ""
    lappend lines {*}[::bias_layout::table_lines $rows] ""

    lappend lines "The inputs were the extracted netlist `[dict get $inputs extracted]`,\
        the schematic netlist `[dict get $inputs schematic]`, the GDS `[dict get $inputs gds]`\
        and Magic's extraction file `[dict get $inputs techfile]`." ""

    lappend lines "Both netlists were run in one op at tt and 27 degC, with VDD and DRV at\
        $::timing_layout::volts V and RAMP and VSS at 0.\
        Each hand value takes the units' w and l as Magic read them back, the kit's sheet resistance,\
        width offset and end resistance, and the shorter ends that postsim=1 gives\
        (4.5 Ohm um less at each end)." ""
    set schematic [dict get $measured schematic]
    set model [dict get $hand schematic schematic]
    lappend lines [format "The schematic netlist gives R_T = %s kOhm and %s kOhm for the divider,\
        %+.4f %% and %+.4f %% from the same sums on its own units, which checks the reading of the model." \
        [::bias_layout::kohm [dict get $schematic timing]] [::bias_layout::kohm [dict get $schematic divider]] \
        [expr {100.0 * ([dict get $schematic timing] - [dict get $model timing]) / [dict get $model timing]}] \
        [expr {100.0 * ([dict get $schematic divider] - [dict get $model divider]) / [dict get $model divider]}]] ""
    set extracted [dict get $measured extracted]
    set modelled [dict get $hand extracted modelled]
    set plain [dict get $hand extracted plain]
    lappend lines [format "The wiring that Magic finds adds %.1f Ohm to R_T and %.1f Ohm to the divider.\
        The plain sheet sums without the width offset and ends are %s kOhm and %s kOhm." \
        [expr {[dict get $extracted timing] - [dict get $modelled timing]}] \
        [expr {[dict get $extracted divider] - [dict get $modelled divider]}] \
        [::bias_layout::kohm [dict get $plain timing]] [::bias_layout::kohm [dict get $plain divider]]] ""

    lappend lines "Each wiring capacitance sums every capacitor with exactly one end on the net or one of its\
        fragments. Its hand value takes the net's area and perimeter on each layer to the substrate,\
        and its overlaps with other nets' conductors, at the coefficients of Magic's extraction file.\
        A top plate over its MIM is left to the capacitor model, and the MIM shields a bottom plate\
        from its top plate. The difference splits three ways: what other nets take beyond their\
        overlaps (sidewall and fringe coupling), what goes to nets that the extraction ties down with\
        Rfloat (the resistor bodies), and the change on VSS, which also holds the substrate." ""
    foreach net [dict keys $capacitance] {
        set entry [dict get $capacitance $net]
        set parts [dict get $entry parts]
        set words [format "%s: %.2f fF extracted against %.2f fF by hand. Other nets take %.2f fF beyond their overlaps" \
            $net [expr {[dict get $entry extracted total] * 1e15}] [expr {[dict get $entry hand with] / 1e3}] \
            [dict get $parts others]]
        if {[dict get $parts largest] ne ""} {
            append words [format " (%s the most, %.2f fF)" [dict get $parts largest] [dict get $parts most]]
        }
        append words [format ", the Rfloat nets %.2f fF, and VSS changes by %+.2f fF." [dict get $parts bodies] [dict get $parts rest]]
        lappend lines $words ""
    }

    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc ::timing_layout::main {arguments} {
    variable nets
    if {[llength $arguments] != 4} {
        error "usage: tclsh timing_layout.tcl EXTRACTED SCHEMATIC GDS OUTDIR"
    }
    lassign $arguments extracted_path schematic_path gds outdir
    file delete [file join $outdir timing_layout.md]

    # netlists first, so that a bad input fails before any run
    set extracted [::bias_layout::circuit $extracted_path timing]
    set schematic [::bias_layout::circuit $schematic_path timing]
    foreach circuit [list $extracted $schematic] {
        foreach net [list DRV t8 {*}$nets VDD VSS] {::bias_layout::require_net $circuit $net}
    }
    set paths [paths $extracted]
    set hand [dict create extracted [hand $paths] schematic [hand [paths $schematic]]]
    set techfile [file join [::nersize::kit::root] libs.tech magic ihp-sg13g2-extract.tech]
    set table [::bias_layout::coefficients $techfile]
    set capacitance {}
    foreach net $nets {
        set sum [::bias_layout::net_capacitance $extracted $net]
        set geometry [::bias_layout::net_geometry $gds $net]
        set by_hand [::bias_layout::hand_capacitance $geometry $table $techfile]
        dict set capacitance $net [dict create extracted $sum hand $by_hand parts [parts $sum $by_hand]]
    }

    file mkdir $outdir
    set runs [file join $outdir runs]
    file delete -force $runs
    set measured [dict create extracted [measure $extracted $runs extracted] \
        schematic [measure $schematic $runs schematic]]

    set figures [dict get $measured extracted]
    set reference [dict get $hand extracted modelled]
    set rows {}
    foreach {key figure unit} {
        timing "R_T, DRV to RAMP" kOhm
        share "R_T, rhigh share" %
        divider "Divider, VDD to VSS" kOhm
        vh "VH / VDD" ""
        vl "VL / VDD" ""
    } {
        lappend rows [::bias_layout::row $figure $unit [dict get $figures $key] [dict get $reference $key]]
    }
    foreach net $nets {
        set entry [dict get $capacitance $net]
        lappend rows [::bias_layout::row "C $net wiring, with overlaps" fF \
            [expr {[dict get $entry extracted total] * 1e15}] [expr {[dict get $entry hand with] / 1e3}]]
    }

    ::bias_layout::print_table $rows
    set inputs [dict create extracted $extracted_path schematic $schematic_path gds $gds techfile $techfile]
    write_report [file join $outdir timing_layout.md] $inputs $rows $paths $hand $measured $capacitance
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::timing_layout::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
