package require nersize

set cases [file join $::root tests cases]
proc case {name} {file join $::root tests cases $name}

test netlist-continuation "a + line joins the card above it" -body {
    set circuits [::nersize::netlist::read [case fingers.spice]]
    set above [lindex [::nersize::netlist::instances $circuits fingers] 3]
    dict get $above params w
} -result 20.02u

test netlist-own-m "m= on an own subcircuit is found, m= on a kit device is not" -body {
    ::nersize::netlist::own_multipliers [::nersize::netlist::read [case own_multiplier.spice]]
} -result {{{} X1 cell}}

test netlist-unterminated "a .subckt with no .ends is an error" -body {
    ::nersize::netlist::read [case unterminated.spice]
} -returnCodes error -match glob -result {*ends inside .subckt cell}

test netlist-orphan "a continuation with nothing above it is an error" -body {
    ::nersize::netlist::read [case orphan_continuation.spice]
} -returnCodes error -match glob -result {*line 2: continuation*}

test netlist-missing "a missing netlist is an error" -body {
    ::nersize::netlist::read [case no_such.spice]
} -returnCodes error -match glob -result {*cannot be read}

test netlist-value "scale suffixes" -body {
    lmap text {10u 0.45u 2meg 1e-6 3k .5n} {format %.6g [::nersize::netlist::value $text]}
} -result {1e-05 4.5e-07 2e+06 1e-06 3000 5e-10}

test netlist-value-garbled "a garbled number is an error" -body {
    ::nersize::netlist::value 10q
} -returnCodes error -result {'10q' is not a number}

test netlist-fingers "fingers just past 0.3 and 10 um are found, fingers at them are not" -body {
    lmap fault [::nersize::netlist::finger_faults [::nersize::netlist::read [case fingers.spice]]] {
        lindex $fault 1
    }
} -result {XBELOW XABOVE}

# exported comparators
proc exported {cell} {
    set circuits [::nersize::netlist::read [file join $::root build netlist $cell.spice]]
    return $circuits
}

foreach {cell count} {comparator_h 11 comparator_l 11} {
    test export-$cell-ports "$cell exports its ports in order" -body {
        dict get [exported $cell] $cell ports
    } -result {INP INN OUT VBN VDD VSS}

    test export-$cell-devices "$cell exports only hv transistors, XM1 to XM$count" -body {
        set instances [::nersize::netlist::instances [exported $cell] $cell]
        list [lsort -dictionary [lmap i $instances {dict get $i name}]] \
            [lsort -unique [lmap i $instances {dict get $i model}]]
    } -result [list [lmap n [lrange {1 2 3 4 5 6 7 8 9 10 11} 0 $count-1] {set n XM$n}] \
        {sg13_hv_nmos sg13_hv_pmos}]

    test export-$cell-own-m "$cell carries no m= on an own subcircuit" -body {
        ::nersize::netlist::own_multipliers [exported $cell]
    } -result {}

    test export-$cell-fingers "$cell keeps every finger within 0.3 to 10 um" -body {
        ::nersize::netlist::finger_faults [exported $cell]
    } -result {}
}

test netlist-ideal "primitive R, C, V and B cards are found, a kit device is not" -body {
    ::nersize::netlist::ideal_elements [::nersize::netlist::read [case ideal_elements.spice]]
} -result {{holder R1} {holder C1} {holder V1} {holder B1}}

# exported oscillator sheets
set kit_devices {cap_cmim rhigh rppd sg13_hv_nmos sg13_hv_pmos}

foreach {cell ports models} {
    bias {VBN VDD VSS} {cap_cmim rppd sg13_hv_nmos sg13_hv_pmos}
    timing {DRV RAMP VH VL VDD VSS} {cap_cmim rhigh rppd}
    logic {SET RST DRV OUT VDD VSS} {sg13_hv_nmos sg13_hv_pmos}
    rc_oscillator {VDD VSS OUT} {bias comparator_h comparator_l logic timing}
} {
    test export-$cell-ports "$cell exports its ports in order" -body {
        dict get [exported $cell] $cell ports
    } -result $ports

    test export-$cell-models "$cell instantiates only $models" -body {
        lsort -unique [lmap i [::nersize::netlist::instances [exported $cell] $cell] {dict get $i model}]
    } -result $models

    test export-$cell-own-m "$cell carries no m= on an own subcircuit" -body {
        ::nersize::netlist::own_multipliers [exported $cell]
    } -result {}

    test export-$cell-fingers "$cell keeps every finger within 0.3 to 10 um" -body {
        ::nersize::netlist::finger_faults [exported $cell]
    } -result {}

    test export-$cell-ideal "$cell holds no ideal element" -body {
        ::nersize::netlist::ideal_elements [exported $cell]
    } -result {}
}

test export-hierarchy "the block's netlist holds every sheet of its hierarchy, built from kit devices" -body {
    set circuits [exported rc_oscillator]
    set leaves {}
    foreach cell {bias timing logic comparator_h comparator_l} {
        lappend leaves {*}[lmap i [::nersize::netlist::instances $circuits $cell] {dict get $i model}]
    }
    list [lsort [dict keys $circuits]] [lsort -unique $leaves]
} -result [list {{} bias comparator_h comparator_l logic rc_oscillator timing} $kit_devices]

test export-resistor-body "every rppd and rhigh body is tied to VSS" -body {
    set found {}
    dict for {name circuit} [exported rc_oscillator] {
        foreach i [dict get $circuit instances] {
            if {[dict get $i model] in {rppd rhigh} && [lindex [dict get $i nets] 2] ne "VSS"} {
                lappend found [dict get $i name]
            }
        }
    }
    set found
} -result {}

test bench-own-m "benches put no m= on an own subcircuit" -body {
    set found {}
    foreach deck [glob [file join $::root blocks * benches *.sp]] {
        set text [exec cat $deck]
        append text \n[exec cat [file join $::root build netlist rc_oscillator.spice]]
        lappend found {*}[::nersize::netlist::own_multipliers [::nersize::netlist::parse $text]]
    }
    set found
} -result {}

test netlist-control "a deck's control block holds no elements" -body {
    set circuits [::nersize::netlist::parse "* deck\nR1 a 0 1k\n.control\nlet x = 1\nmeas tran t when v(a)=1 rise=1\n.endc\n.end\n"]
    ::nersize::netlist::ideal_elements $circuits
} -result {{{} R1}}
