# Repeated worst-case step on f = 10 - s - 0.1 s^2, lower bound 7, for three readings of f_0 on repeats

proc figure {s} { expr {10.0 - $s - 0.1 * $s**2} }
proc slope {s} { expr {-1.0 - 0.2 * $s} }
proc forward {s} { expr {[figure [expr {$s + 1.0}]] - [figure $s]} }

set bound 7.0

# Lower-bound step, one parameter of unit variance. The reading says what
# stands for f_0 on a repeat: nominal, figure (f at s_w) or rule (f(s_w) - g s_w).
proc worst_case {reading gradient passes {stop 1}} {
    global bound
    set s 0.0
    set trace {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set g [$gradient $s]
        set sigma [expr {abs($g)}]
        if {$pass == 1 || $reading eq "nominal"} {
            set f0 [figure 0.0]
        } elseif {$reading eq "figure"} {
            set f0 [figure $s]
        } else {
            set f0 [expr {[figure $s] - $g * $s}]
        }
        set beta [expr {($f0 - $bound) / $sigma}]
        set s [expr {-$beta * $g / $sigma}]
        set f [figure $s]
        set converged [expr {abs($f - $bound) <= 0.05 * abs([$gradient $s])}]
        lappend trace [format "%.3f" $beta]
        if {$converged && $stop} break
    }
    return [format "beta %s, s_w %.3f, f %.3f, %s" [join $trace " "] $s $f \
        [expr {$converged ? "converged" : "not converged"}]]
}

set root [expr {(-1.0 + sqrt(1.0 + 0.4 * 3.0)) / 0.2}]
puts [format "bound reached at s = %.3f, f = %.3f" $root [figure $root]]

foreach reading {nominal figure rule} {
    puts "$reading, 3 passes: [worst_case $reading slope 3]"
}
puts "nominal, 20 passes: [worst_case nominal slope 20]"
puts "rule, 4 passes without the stop: [worst_case rule slope 4 0]"
puts "rule, one-sigma forward differences: [worst_case rule forward 10]"

# The planned linear closed-form test stops after the first pass in every reading.
proc figure {s} { expr {10.0 - $s} }
proc slope {s} { expr {-1.0} }
foreach reading {nominal figure rule} {
    puts "linear f = 10 - s, $reading: [worst_case $reading slope 3]"
}
