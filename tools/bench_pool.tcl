# Run pool speed: one worker, all workers, then all workers again from the cache

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root nersize]
package require nersize

set folder [file join $root build nersize bench-pool]
file delete -force $folder
file mkdir $folder

# decks
# A 331 by 331 point output map of one hv nmos takes about 1.3 s; the width
# makes each deck its own cache entry.
set runs {}
for {set k 1} {$k <= 16} {incr k} {
    set width [format %.1fu [expr {1.0 + 0.1 * $k}]]
    lappend runs [dict create name map$k figures idmax deck [join [list \
        "* output map of one hv nmos, w=$width" \
        ".lib cornerMOShv.lib mos_tt" \
        "" \
        "vd d 0 dc 1.5" \
        "vg g 0 dc 1.2" \
        "xm1 d g 0 0 sg13_hv_nmos w=$width l=1u ng=1 m=1" \
        "" \
        ".control" \
        "dc vd 0 3.3 0.01 vg 0 3.3 0.01" \
        "let id = -i(vd)" \
        "meas dc idmax max id" \
        "print idmax" \
        ".endc" \
        ".end" \
        ""] \n]]
}

proc timed {job runs args} {
    set start [clock milliseconds]
    ::nersize::pool::run $job $runs -build $::folder -digests $::digests {*}$args
    return [expr {[clock milliseconds] - $start}]
}

# The model digests are made once per tree, so they are made before the clock starts.
set digests [file join $folder digests]
::nersize::pool::key $digests [dict get [lindex $runs 0] deck]

# passes
set cores [exec nproc]
set jobs [::nersize::pool::jobs]
set serial [timed serial $runs -jobs 1 -cache [file join $folder cache-serial]]
set parallel [timed parallel $runs -cache [file join $folder cache-parallel]]
set cached [timed cached $runs -cache [file join $folder cache-parallel]]

# summary
set speedup [expr {double($serial) / $parallel}]
puts ""
puts "16 decks, $jobs jobs, $cores cores"
puts [format "one job:            %7.2f s" [expr {$serial / 1000.0}]]
puts [format "%-19s %7.2f s" "$jobs jobs:" [expr {$parallel / 1000.0}]]
puts [format "%-19s %7.2f s" "$jobs jobs, cached:" [expr {$cached / 1000.0}]]
puts [format "speedup:            %7.2f, %.2f of the core count" $speedup [expr {$speedup / $cores}]]
puts [format "cached ratio:       %7.4f" [expr {double($cached) / $parallel}]]
