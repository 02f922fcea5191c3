# Linear worst-case distances of start-up and the 0.7 MHz bound, against the 400-sample formula

# start-up, 10 us bound
set startup 2.0
set sigma_startup 0.015
set beta_startup [expr {(10.0 - $startup) / $sigma_startup}]

# 1 V of threshold error moves the period by about 100 %, and start-up is about two periods
set volts_per_period 1.0
set per_sigma [expr {$sigma_startup / $startup}]
set threshold_error [expr {$beta_startup * $per_sigma * $volts_per_period}]
puts [format "startup: beta %.0f, threshold error at s_w %.2f V, VDD 3.3 V" $beta_startup $threshold_error]
puts [format "startup at 6 sigma: %.3f us, threshold error %.0f mV" \
    [expr {$startup + 6 * $sigma_startup}] [expr {6000 * $per_sigma * $volts_per_period}]]

# frequency, 0.7 MHz bound, 0.75 % mismatch taken as a spread of the period
set nominal 1.0
set bound 0.7
set mismatch 0.0075
set period_stretch [expr {$nominal / $bound - 1.0}]
set beta_period [expr {$period_stretch / $mismatch}]
set beta_samples [expr {($nominal - $bound) / ($nominal * $mismatch)}]
puts [format "frequency: period +%.1f %%, %.1f sigma of period, sample formula %.1f, ratio %.3f" \
    [expr {100 * $period_stretch}] $beta_period $beta_samples [expr {$beta_period / $beta_samples}]]
puts [format "frequency at 6 sigma: %.3f MHz" [expr {$nominal / (1.0 + 6 * $mismatch)}]]

# Sampling interval of beta from 400 samples, family-wise 95 % over five bounds.
# z = 2.576 is the two-sided normal quantile for 1 % per bound.
set samples 400
set z 2.576
set halfwidth [expr {$z * sqrt((1.0 + $beta_samples**2 / 2.0) / $samples) / $beta_samples}]
puts [format "sampling interval of beta at 400 samples: +-%.1f %%" [expr {100 * $halfwidth}]]
