# Aged shift of a device at 3.3 V for half of each cycle, plan stress and adopted rule against the power law

set n [expr {1.0 / 6}]
set vdd 3.3
set steps 100
set cycles 2000

# one cycle of |V_GS|, 50 % duty
set waveform {}
for {set i 0} {$i < $steps} {incr i} {
    lappend waveform [expr {$i < $steps / 2 ? $vdd : 0.0}]
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

foreach gamma {2.0 3.0} {
    set dc [expr {$vdd**$gamma}]

    # Power law stepped through every cycle. Each step continues from the
    # equivalent stress time of the shift so far, and nothing recovers.
    set shift 0.0
    for {set c 0} {$c < $cycles} {incr c} {
        foreach vgs $waveform {
            if {$vgs == 0.0} continue
            set rate [expr {$vgs**$gamma}]
            set time [expr {($shift / $rate)**(1.0 / $n) + 1.0}]
            set shift [expr {$rate * $time**$n}]
        }
    }
    set law [expr {$shift / ($dc * ($cycles * $steps)**$n)}]

    set plan [expr {[mean [lmap v $waveform {expr {$v**$gamma}}]] / $dc}]
    set rule [expr {[mean [lmap v $waveform {expr {$v**($gamma / $n)}}]]**$n / $dc}]

    puts [format "gamma %.0f: power law %.3f, plan %.3f, rule %.3f of the DC shift, law over plan %.2f" \
        $gamma $law $plan $rule [expr {$law / $plan}]]
}

puts [format "aged row: plan reads 0.70 %%, power law gives %.2f %%, limit 1.00 %%" \
    [expr {0.7 * $law / $plan}]]

# plan and rule at DC
set gamma 3.0
puts [format "DC at 3.3 V, gamma 3: plan %.3f, rule %.3f" \
    [expr {$vdd**$gamma}] [expr {($vdd**($gamma / $n))**$n}]]
