test build-nokit "the build stops with a clear error for a kit it does not know" -body {
    exec make -C $::root --no-print-directory PDK=nokit netlist
} -returnCodes error -match glob -result {*error: PDK=nokit is not supported*}

test build-no-kit-root "the build stops with a clear error when PDK_ROOT is empty" -body {
    exec make -C $::root --no-print-directory PDK_ROOT= netlist
} -returnCodes error -match glob -result {*error: PDK_ROOT is not set*}

proc make_dry {args} {
    exec make -C $::root --no-print-directory -n {*}$args build/netlist/rc_oscillator.spice
}

test build-block-current "the block's netlist is not remade when nothing changed" -body {
    regexp -- {-N rc_oscillator\.spice} [make_dry]
} -result 0

foreach file {comparator_h.sch comparator_l.sym logic.sch timing.sym} {
    test build-block-after-$file "a newer $file remakes the block's netlist" -body {
        regexp -- {-N rc_oscillator\.spice} [make_dry -W blocks/rc_oscillator/schematic/$file]
    } -result 1
}
