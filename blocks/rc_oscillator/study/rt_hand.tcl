# R_T by hand: follows the timing cell's resistors from DRV to RAMP in an exported netlist
# and sums each unit from the kit's typical sheet resistance, width offset, end resistance and
# temperature coefficients. Prints R_T at -40, 27 and 125 degC, its rhigh share and its drift.
#   tclsh rt_hand.tcl NETLIST

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
lappend auto_path [file join $root nersize]
package require nersize

source [file join [file dirname [info script]] kit_resistors.tcl]
set kinds $::kit_resistors

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Body and end resistance of one unit at 27 degC, in Ohm
proc unit {kind w l} {
    set w [expr {$w * 1e6}]
    set l [expr {$l * 1e6}]
    set body [expr {[dict get $kind rsh] * $l / ($w + [dict get $kind dw])}]
    set ends [expr {2.0 * [dict get $kind rz] / $w}]
    list $body $ends
}

proc at {kind body ends temp} {
    set d [expr {$temp - 27.0}]
    expr {$body * (1 + [dict get $kind tc1] * $d + [dict get $kind tc2] * $d * $d)
          + $ends * (1 + [dict get $kind tc1rc] * $d + [dict get $kind tc2rc] * $d * $d)}
}

if {$argc != 1} {fail "usage: tclsh rt_hand.tcl NETLIST"}
if {[catch {::nersize::netlist::read [lindex $argv 0]} circuits]} {fail $circuits}
if {![dict exists $circuits timing]} {fail "[lindex $argv 0] has no timing cell"}

# R_T: the chain of two-terminal resistors from DRV to RAMP
set temps {-40 27 125}
set total [dict create -40 0.0 27 0.0 125 0.0]
set rhigh 0.0
set net DRV
set units 0
set passed {}
while {$net ne "RAMP"} {
    set next {}
    foreach instance [::nersize::netlist::instances $circuits timing] {
        if {[dict get $instance name] ni $passed && $net in [lrange [dict get $instance nets] 0 1]} {
            lappend next $instance
        }
    }
    if {[llength $next] != 1} {
        fail "R_T leaves net $net by [llength $next] devices, not one"
    }
    set instance [lindex $next 0]
    set name [dict get $instance name]
    set model [dict get $instance model]
    if {![dict exists $kinds $model]} {fail "$name on R_T is a $model, not rppd or rhigh"}
    set params [dict get $instance params]
    foreach key {w l} {
        if {![dict exists $params $key]} {fail "$name has no $key"}
        if {[catch {::nersize::netlist::value [dict get $params $key]} $key]} {
            fail "$name: [set $key]"
        }
    }
    foreach {key plain} {m 1 b 0} {
        if {[dict exists $params $key] && [dict get $params $key] != $plain} {
            fail "$name has $key=[dict get $params $key], which this sum does not take"
        }
    }
    set kind [dict get $kinds $model]
    lassign [unit $kind $w $l] body ends
    foreach temp $temps {
        dict set total $temp [expr {[dict get $total $temp] + [at $kind $body $ends $temp]}]
    }
    if {$model eq "rhigh"} {set rhigh [expr {$rhigh + $body + $ends}]}
    lappend passed $name
    set net [lindex [lsearch -inline -all -exact -not [lrange [dict get $instance nets] 0 1] $net] 0]
    if {$net eq ""} {fail "$name has both ends on one net"}
    incr units
}

set values [lmap temp $temps {dict get $total $temp}]
set r27 [dict get $total 27]
set high [tcl::mathfunc::max {*}$values]
set low [tcl::mathfunc::min {*}$values]
puts [format "units = %d" $units]
puts [format "r_t_hand_kohm_m40 = %.3f" [expr {[dict get $total -40] / 1e3}]]
puts [format "r_t_hand_kohm = %.3f" [expr {$r27 / 1e3}]]
puts [format "r_t_hand_kohm_125 = %.3f" [expr {[dict get $total 125] / 1e3}]]
puts [format "rhigh_share_pct = %.2f" [expr {100.0 * $rhigh / $r27}]]
puts [format "r_t_drift_pct = %.3f" [expr {100.0 * ($high - $low) / $r27}]]
# frequency drift if the period followed R_T alone
puts [format "f_drift_hand_pct = %.3f" [expr {100.0 * $r27 * (1.0 / $low - 1.0 / $high)}]]
