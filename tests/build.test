test build-nokit "the build stops with a clear error for a kit it does not know" -body {
    exec make -C $::root --no-print-directory PDK=nokit netlist
} -returnCodes error -match glob -result {*error: PDK=nokit is not supported*}

test build-no-kit-root "the build stops with a clear error when PDK_ROOT is empty" -body {
    exec make -C $::root --no-print-directory PDK_ROOT= netlist
} -returnCodes error -match glob -result {*error: PDK_ROOT is not set*}
