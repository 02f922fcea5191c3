namespace eval layout {}

# closed tap ring on the given centre lines
proc layout::tap_ring {tap ring} {
    variable ring_diffusion
    lassign $ring x0 y0 x1 y1
    if {$tap eq "ntap"} {
        set diffusion hvnsd
        set contact hvnsc
    } else {
        set diffusion hvpsd
        set contact hvpsc
    }
    set half [expr {$ring_diffusion / 2.0}]

    # 0.62 um is the NWell enclosure that thick-oxide diffusion needs
    if {$tap eq "ntap"} {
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
