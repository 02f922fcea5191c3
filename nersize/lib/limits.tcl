# Limits file, read through Python's tomllib

package require json

namespace eval ::nersize::limits {}

# Any TOML file as a dict; what names it in the errors
proc ::nersize::limits::toml {path what} {
    if {![file readable $path]} {error "$what $path cannot be read"}
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as source:
    print(json.dumps(tomllib.load(source)))}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] \
            "child process exited abnormally"]
        error "$what $path cannot be read: [lindex $lines end]"
    }
    return [::json::json2dict $text]
}

proc ::nersize::limits::read {path} {
    return [check $path [toml $path "limits file"]]
}

proc ::nersize::limits::check {path data} {
    if {![dict exists $data kit]} {error "limits file $path names no kit"}
    if {[dict get $data kit] ne $::nersize::kit::name} {
        error "$path names the kit [dict get $data kit], and nersize serves $::nersize::kit::name only"
    }
    if {![dict exists $data corner] || ![llength [dict get $data corner]]} {
        error "limits file $path has no corner"
    }
    set corners {}
    foreach corner [dict get $data corner] {
        foreach key {name process vdd temp res cap} {
            if {![dict exists $corner $key]} {error "limits file $path: a corner has no $key"}
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "limits file $path: corner [dict get $corner name] has $key '[dict get $corner $key]'"
            }
        }
        set name [dict get $corner name]
        if {[dict exists $corners $name]} {error "limits file $path: corner $name is given twice"}
        dict set corners $name $corner
    }
    set rows {}
    if {[dict exists $data spec]} {
        foreach row [dict get $data spec] {
            foreach key {name figure} {
                if {![dict exists $row $key]} {error "limits file $path: a row has no $key"}
            }
            set name [dict get $row name]
            foreach key {min max samples} {
                if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                    error "limits file $path: row $name has $key '[dict get $row $key]'"
                }
            }
            if {[dict exists $row corners]} {
                if {![llength [dict get $row corners]]} {
                    error "limits file $path: row $name names no corner"
                }
                foreach corner [dict get $row corners] {
                    if {![dict exists $corners $corner]} {
                        error "limits file $path: row $name names the unknown corner $corner"
                    }
                }
            }
            if {[dict exists $row at]} {
                dict for {key values} [dict get $row at] {
                    if {![llength $values]} {error "limits file $path: row $name has no value of $key in at"}
                    foreach value $values {
                        if {$key in {vdd temp} && ![string is double -strict $value]} {
                            error "limits file $path: row $name has $key '$value' in at"
                        }
                        if {$key ni {vdd temp} && [catch {::nersize::netlist::value $value}]} {
                            error "limits file $path: row $name has $key '$value' in at"
                        }
                    }
                }
            }
            if {![dict exists $row stretch]} {dict set row stretch false}
            if {[dict exists $rows $name]} {error "limits file $path: row $name is given twice"}
            dict set rows $name $row
        }
    }
    return [dict create path $path kit [dict get $data kit] corners $corners rows $rows]
}

proc ::nersize::limits::row {limits name} {
    if {![dict exists $limits rows $name]} {
        error "limits file [dict get $limits path] has no row $name"
    }
    return [dict get $limits rows $name]
}

proc ::nersize::limits::corners {limits} {
    return [dict values [dict get $limits corners]]
}

# Points at which a row is judged: each of its corners, and at each corner every
# combination of its 'at' values. vdd and temp replace the corner's own, and any
# other key is a parameter of the deck, as in signoff.
proc ::nersize::limits::points {limits name} {
    set row [row $limits $name]
    if {[dict exists $row corners]} {
        set names [dict get $row corners]
    } else {
        set names [dict keys [dict get $limits corners]]
    }
    set points {}
    foreach corner $names {
        set combinations [list [dict get $limits corners $corner]]
        if {[dict exists $row at]} {
            dict for {key values} [dict get $row at] {
                set next {}
                foreach point $combinations {
                    foreach value $values {
                        if {$key in {vdd temp}} {
                            lappend next [dict replace $point $key $value]
                        } else {
                            lappend next [dict replace $point params \
                                [dict replace [expr {[dict exists $point params] ? [dict get $point params] : {}}] $key $value]]
                        }
                    }
                }
                set combinations $next
            }
        }
        lappend points {*}$combinations
    }
    return $points
}
