namespace eval layout {}

# Closed tap ring on the centre lines of box: diffusion, a contact strip
# and Metal1 on all four sides. An n ring also gets the NWell that holds
# its devices.
proc layout::tap_ring {kind ring} {
    variable ring_diffusion
    lassign $ring x0 y0 x1 y1
    if {$kind eq "n"} {
        set diffusion hvnsd
        set contact hvnsc
    } else {
        set diffusion hvpsd
        set contact hvpsc
    }
    set half [expr {$ring_diffusion / 2.0}]

    if {$kind eq "n"} {
        set margin [expr {$half + 0.62}]
        paint_rect nwell [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
            [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }

    foreach {layer width} [list $diffusion $ring_diffusion m1 0.3 $contact 0.16] {
        set w [expr {$width / 2.0}]
        paint_rect $layer [expr {$x0 - $w}] [expr {$y0 - $w}] [expr {$x1 + $w}] [expr {$y0 + $w}]
        paint_rect $layer [expr {$x0 - $w}] [expr {$y1 - $w}] [expr {$x1 + $w}] [expr {$y1 + $w}]
        paint_rect $layer [expr {$x0 - $w}] [expr {$y0 - $w}] [expr {$x0 + $w}] [expr {$y1 + $w}]
        paint_rect $layer [expr {$x1 - $w}] [expr {$y0 - $w}] [expr {$x1 + $w}] [expr {$y1 + $w}]
    }
}
