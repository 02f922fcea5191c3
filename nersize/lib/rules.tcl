# Sizing rules

namespace eval ::nersize::rules {
    variable least_margin 0.1
}

# V_DS in the sense that a transistor of this kind conducts, from its node voltages
proc ::nersize::rules::drain_source {model drain source} {
    switch -- $model {
        sg13_hv_nmos {return [expr {$drain - $source}]}
        sg13_hv_pmos {return [expr {$source - $drain}]}
        default {error "no saturation rule for a $model"}
    }
}

# Saturation margin |V_DS| - |vdss| from node voltages and PSP's vdss
proc ::nersize::rules::margin {model drain source vdss} {
    return [expr {[drain_source $model $drain $source] - abs($vdss)}]
}

proc ::nersize::rules::saturated {margin} {
    variable least_margin
    return [expr {$margin >= $least_margin}]
}

# The corner of the least margin from a list of corner margin pairs; on a tie
# the first such corner is kept.
proc ::nersize::rules::worst {pairs} {
    if {![llength $pairs]} {error "no margins to pick from"}
    set worst ""
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 1]]} {
            error "'$pair' is not a corner and a margin"
        }
        if {$worst eq "" || [lindex $pair 1] < [lindex $worst 1]} {
            set worst $pair
        }
    }
    return $worst
}

# Sizes of a matched group that differ, as a list of {key {device value ...}};
# devices is a list of {path params} pairs.
proc ::nersize::rules::differences {devices} {
    set keys {}
    foreach device $devices {
        foreach key {w l ng m} {
            if {[dict exists [lindex $device 1] $key] && $key ni $keys} {lappend keys $key}
        }
    }
    set found {}
    foreach key $keys {
        set values {}
        set listed {}
        foreach device $devices {
            lassign $device path params
            if {[dict exists $params $key]} {
                set text [dict get $params $key]
                lappend values [::nersize::netlist::value $text]
            } else {
                set text missing
                lappend values missing
            }
            lappend listed $path $text
        }
        set first [lindex $values 0]
        foreach value [lrange $values 1 end] {
            if {$value eq "missing" || $first eq "missing"
                    || abs($value - $first) > 1e-12 * max(abs($value), abs($first))} {
                lappend found [list $key $listed]
                break
            }
        }
    }
    return $found
}

proc ::nersize::rules::difference_text {group difference} {
    lassign $difference key listed
    set members {}
    foreach {path value} $listed {lappend members "$path $value"}
    return "match $group: $key differs ([join $members {, }])"
}
