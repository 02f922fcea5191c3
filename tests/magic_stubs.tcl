# The layout library in a child interpreter, with Magic's commands replaced
# by stubs that record each call in ::calls.

proc layout_interp {} {
    set child [interp create]
    $child eval [list set ::auto_path [list [file join $::root layout] [file join $::root nersize] {*}$::auto_path]]
    $child eval {
        package require layout

        set ::calls {}
        set ::box {0 0 0 0}
        set ::selected {}
        set ::cell_bbox {0 0 0 0}
        # painted shapes that 'select bbox' reads, as {layer x0 y0 x1 y1}
        set ::shapes {}
        # cell names for the next makecell calls, then stub_finger
        set ::made {}
        # parameters of each generated instance, by name
        set ::parameters {}

        proc box {what args} {
            if {$what ne "values"} {error "stub: box $what"}
            if {[llength $args] == 0} {return $::box}
            if {[llength $args] != 4} {error "stub: box values $args"}
            set ::box $args
        }

        proc paint {layer} {
            lappend ::calls [list paint $layer {*}$::box]
        }

        proc label {name position layer} {
            lappend ::calls [list label $name $layer {*}$::box]
        }

        proc port {what} {
            lappend ::calls [list port $what]
        }

        # Magic clips a selection to the box.
        proc select {what args} {
            switch -- $what {
                clear {set ::selected {}}
                cell {lappend ::calls [list select cell {*}$args]}
                area {set ::selected [split [lindex $args 0] ,]}
                top {set ::box $::cell_bbox}
                bbox {
                    lassign $::box bx0 by0 bx1 by1
                    set found {}
                    foreach shape $::shapes {
                        lassign $shape layer x0 y0 x1 y1
                        if {$layer ni $::selected} continue
                        set x0 [expr {max($x0, $bx0)}]
                        set y0 [expr {max($y0, $by0)}]
                        set x1 [expr {min($x1, $bx1)}]
                        set y1 [expr {min($y1, $by1)}]
                        if {$x0 >= $x1 || $y0 >= $y1} continue
                        if {![llength $found]} {
                            set found [list $x0 $y0 $x1 $y1]
                        } else {
                            lassign $found f0 g0 f1 g1
                            set found [list [expr {min($f0, $x0)}] [expr {min($g0, $y0)}] \
                                [expr {max($f1, $x1)}] [expr {max($g1, $y1)}]]
                        }
                    }
                    if {![llength $found]} {error "stub: nothing selected"}
                    return $found
                }
                default {error "stub: select $what"}
            }
        }

        rename load tcl_load
        foreach command {load cellname drc gds} {
            proc $command {args} "lappend ::calls \[list $command {*}\$args\]"
        }

        namespace eval magic {}
        proc magic::gencell_makecell {library args} {
            lappend ::calls [list makecell $library {*}$args]
            if {[llength $::made]} {
                set ::made [lassign $::made cell]
                return $cell
            }
            return stub_finger
        }
        proc magic::gencell {library name args} {
            lappend ::calls [list gencell $library $name {*}$::box]
            dict set ::parameters $name $args
        }

        proc clockwise {degrees} {
            lappend ::calls [list clockwise $degrees]
        }

        # The command line is recorded, never run.
        rename exec tcl_exec
        proc exec {args} {
            lappend ::calls [list exec {*}$args]
        }

        proc device {model drain gate source w l {ng 1} {m 1}} {
            dict create model $model drain $drain gate $gate source $source \
                bulk VSS w $w l $l ng $ng m $m
        }

        proc insts {row} {
            lmap slot [dict get $row slots] {dict get $slot inst}
        }

        # calls of one kind
        proc recorded {kind} {
            set found {}
            foreach call $::calls {
                if {[lindex $call 0] eq $kind} {lappend found [lrange $call 1 end]}
            }
            return $found
        }

        # One finger of active 0.9 + L by W at the origin: drain contact to the
        # west, gate in the middle, source contact to the east and the poly
        # contact above the gate.
        proc fake_finger_shapes {model w l} {
            set right [expr {0.9 + $l}]
            return [dict create cell stub_finger \
                bbox [list -0.3 -0.3 [expr {$right + 0.3}] [expr {$w + 0.9}]] \
                active [list 0 0 $right [expr {$w + 0.6}]] \
                gate [list 0.45 0 [expr {0.45 + $l}] $w] \
                poly_contact [list 0.45 [expr {$w + 0.3}] [expr {0.45 + $l}] [expr {$w + 0.6}]] \
                drain [list 0.1 0.1 0.3 [expr {$w - 0.1}]] \
                source [list [expr {$right - 0.3}] 0.1 [expr {$right - 0.1}] [expr {$w - 0.1}]]]
        }
    }
    return $child
}

# the library with finger_shapes replaced by the fake finger
proc layout_interp_fake {} {
    set child [layout_interp]
    $child eval {
        proc layout::finger_shapes {model w l} {fake_finger_shapes $model $w $l}
    }
    return $child
}

# numbers to three decimals, for comparing coordinates
proc fixed {values} {
    lmap value $values {format %.3f $value}
}
