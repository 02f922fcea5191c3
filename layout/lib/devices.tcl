namespace eval layout {
    variable shapes [dict create]
    variable top ""
}

# Poly contact on top only: drain and source wires leave downwards and the
# gate wire upwards, so no Metal1 has to squeeze past the gate contact.
proc layout::finger_parameters {w l} {
    return [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 gate_ring 0 conn_gates 0]
}

proc layout::layer_bbox {layers x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    return $bbox
}

# finger geometry, in the finger's own coordinates
proc layout::finger_shapes {model w l} {
    variable shapes
    variable top
    set key [list $model $w $l]
    if {[dict exists $shapes $key]} {
        return [dict get $shapes $key]
    }

    if {![string match sg13_hv_* $model]} {
        error "$model: only the thick-oxide sg13_hv devices are drawn here"
    }
    if {[string match *pmos* $model]} {
        set gate hvpfet
        set contact hvpdc
        set diffusion hvpdiff
    } else {
        set gate hvnfet
        set contact hvndc
        set diffusion hvndiff
    }

    set cell [magic::gencell_makecell sg13g2::$model {*}[finger_parameters $w $l]]
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    set gate_box [layer_bbox $gate $x0 $y0 $x1 $y1]
    set middle [expr {([lindex $gate_box 0] + [lindex $gate_box 2]) / 2.0}]
    set result [dict create \
        cell $cell \
        bbox [list $x0 $y0 $x1 $y1] \
        active [layer_bbox "$diffusion,$contact,$gate,poly,pc" $x0 $y0 $x1 $y1] \
        gate $gate_box \
        poly_contact [layer_bbox pc $x0 $y0 $x1 $y1] \
        drain [layer_bbox $contact $x0 $y0 $middle $y1] \
        source [layer_bbox $contact $middle $y0 $x1 $y1]]
    load $top
    dict set shapes $key $result
    return $result
}

# lower left of the active extent at (x, y)
proc layout::place_finger {name model w l x y} {
    set shape [finger_shapes $model $w $l]
    lassign [dict get $shape bbox] bx0 by0
    lassign [dict get $shape active] ax0 ay0
    set dx [snap [expr {$x - $ax0}]]
    set dy [snap [expr {$y - $ay0}]]
    box values [snap [expr {$bx0 + $dx}]] [snap [expr {$by0 + $dy}]] \
        [snap [expr {$bx0 + $dx}]] [snap [expr {$by0 + $dy}]]
    magic::gencell sg13g2::$model $name {*}[finger_parameters $w $l]
    return [list $dx $dy]
}

proc layout::shift_box {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}
