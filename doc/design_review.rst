Second design review
====================

The second review of the plan, "nersize and its first block", found three cases by reading alone. All three hold when their numbers are worked out, and each concerns a part of nersize that is not built yet. The arithmetic of each case is checked by a short tclsh script in ``tests/cases/plan_review/``, and the output of every script is quoted below. No simulation was run for this review. The oscillator does not exist yet, so its figures here are estimates from the 1.0 MHz target and the 0.75 % mismatch constraint of the sizing.

Case 1: worst-case points far out in sigma
------------------------------------------

This bites in step 4 of the worst-case distance, where the figure is re-run at s_w, and in the 400-sample comparison (``make mc400``).

Start-up is about 2 us at tt, and at 0.75 % mismatch its sigma is near 0.015 us. Against the 10 us bound the first linear beta is (10 - 2) / 0.015 = 533. One volt of threshold error moves the period by about 100 %, and start-up is about two periods, so one sigma is 7.5 mV of threshold error and s_w asks for 4.0 V of it. No threshold on a 3.3 V supply can move that far. The ramp never reaches it, OUT has no edge, the run misses ``startup_us`` and is an error, and the row never gets a distance.

Frequency fails the comparison for a correct tool. The 0.7 MHz bound from 1.0 MHz needs 42.9 % more period, which is 57.1 sigma when the period moves linearly with the parameters at 0.75 %, as it does for a threshold offset to first order. The 400-sample formula (f_0 - f_L) / sigma gives 0.3 / 0.0075 = 40.0. A correct iteration reports 57 where the samples say 40, a ratio of 1.43, while the sampling interval of beta from 400 samples is about 9 % at a family-wise 95 % over five bounds.

``case1.tcl`` computes these ratios, the figures at 6 sigma, and the sampling interval from the normal approximation of beta's spread. It printed::

   startup: beta 533, threshold error at s_w 4.00 V, VDD 3.3 V
   startup at 6 sigma: 2.090 us, threshold error 45 mV
   frequency: period +42.9 %, 57.1 sigma of period, sample formula 40.0, ratio 1.429
   frequency at 6 sigma: 0.957 MHz
   sampling interval of beta at 400 samples: +-9.1 %

The project adopts this rule. Where the first linear beta exceeds 6, the figure is simulated at 6 sigma along the gradient. If the bound holds there, the linear beta is reported and marked as extrapolated. Otherwise the iteration continues from that point. At 6 sigma the start-up is 2.09 us with 45 mV of threshold error and the frequency is 0.957 MHz, so the oscillator runs, both bounds hold, and the frequency row reports about 40 beside the samples' 40.

State: not built yet. The rule is in the description of ``nersize wcd`` and of the 400-sample comparison in ``docs/nersize.md``, and the case is on the pending list under ``nersize:wcd`` and ``study:mc400``.

Case 2: stress of switching devices
-----------------------------------

This bites in ``nersize age``, where the stress of a device is taken as the cycle mean of (\|V_GS\| / 1 V)^gamma.

The thesis "On the Sizing of Analog Integrated Circuits towards Lifetime Robustness" (section 2.2.2) gives a shift that grows with t^n, n = 1/6, and leaves recovery out. Take a driver or latch device with \|V_GS\| at 3.3 V for half of each cycle and at 0 V for the other half. It is stressed for half of the mission, so the power law gives 0.5^(1/6) = 0.891 of the DC shift. The cycle mean gives 0.500 of it, so the shift comes out 1.78 times too small, whatever gamma is. An aged frequency shift caused by such devices can read 0.70 % and pass the 1.0 % row while the stated model gives 1.25 %.

``case2.tcl`` steps the power law through 2,000 cycles of 100 points, each point continuing from the equivalent stress time of the shift so far with no recovery, and compares the result with the cycle mean and with the rule below, for gamma of 2 and 3. It printed::

   gamma 2: power law 0.891, plan 0.500, rule 0.891 of the DC shift, law over plan 1.78
   gamma 3: power law 0.891, plan 0.500, rule 0.891 of the DC shift, law over plan 1.78
   aged row: plan reads 0.70 %, power law gives 1.25 %, limit 1.00 %
   DC at 3.3 V, gamma 3: plan 35.937, rule 35.937

The project adopts this rule. The stress factor is (cycle mean of (\|V_GS\| / 1 V)^(gamma/n))^n, which equals the present factor for a DC-biased device. The hand check of one device's shift is made on a device with 50 % duty, because a DC device gives the same number under both forms and cannot tell them apart.

State: not built yet. The rule is in the description of ``nersize age`` in ``docs/nersize.md``, and the case is on the pending list under ``nersize:aging``.

Case 3: repeated worst-case step on a curved figure
---------------------------------------------------

This bites in steps 2 to 4 of the worst-case distance. Step 4 repeats the linearisation at s_w but does not say what stands for f_0 in the beta formulas on a repeat.

Take one unit-variance parameter, f = 10 - s - 0.1 s^2 and a lower bound of 7. The bound is reached at s = 2.416. The first pass has g = -1 and gives beta = 3.00. Repeating with the gradient at s_w and the nominal f_0 gives 1.875, 2.182 and 2.089, and settles at 2.110, where f = 7.445. That is 0.445 from the bound against a tolerance of 0.05 sigma_f = 0.071, so the test is never met. Reading f_0 as the figure at s_w (6.1 at s = 3) gives beta = -0.563 on the second pass, a negative distance for a design that passes nominally. The plan does not say what is reported after three passes either. The planned closed-form test uses a linear function, where the first s_w lies exactly on the bound and no repeat is made, so every reading passes it.

``case3.tcl`` iterates both readings and the rule below with the exact gradient, the rule once more with the one-sigma forward differences of step 2, and all three on the linear function. It printed::

   bound reached at s = 2.416, f = 7.000
   nominal, 3 passes: beta 3.000 1.875 2.182, s_w 2.182, f 7.342, not converged
   figure, 3 passes: beta 3.000 -0.563 3.978, s_w 3.978, f 4.439, not converged
   rule, 3 passes: beta 3.000 2.438, s_w 2.438, f 6.968, converged
   nominal, 20 passes: beta 3.000 1.875 2.182 2.089 2.116 2.108 2.110 2.110 2.110 2.110 2.110 2.110 2.110 2.110 2.110 2.110 2.110 2.110 2.110 2.110, s_w 2.110, f 7.445, not converged
   rule, 4 passes without the stop: beta 3.000 2.438 2.416 2.416, s_w 2.416, f 7.000, converged
   rule, one-sigma forward differences: beta 2.727 2.441, s_w 2.441, f 6.963, converged
   linear f = 10 - s, nominal: beta 3.000, s_w 3.000, f 7.000, converged
   linear f = 10 - s, figure: beta 3.000, s_w 3.000, f 7.000, converged
   linear f = 10 - s, rule: beta 3.000, s_w 3.000, f 7.000, converged

The rule stops after two passes at beta = 2.438 with f = 6.968, within 0.05 of s = 2.416, beta = 2.416 and f = 7, and lands on them with one more pass. Its fixed point is the bound itself, so it also lands there with forward-difference gradients.

The project adopts this rule. On a repeat, f(s_w) - g·s_w is used in place of f_0 in both formulas, beta = (f(s_w) - g·s_w - f_L) / sigma_f for a lower bound and beta = (f_U - f(s_w) + g·s_w) / sigma_f for an upper bound. This is the linear model at s_w taken back to the nominal point, as in equations 4.45 to 4.49 of section 4.1.4 of the thesis. A distance that has not converged after three passes is reported as an error, never as a beta. A closed-form tcltest case on a quadratic figure is added beside the linear one.

State: not built yet. The rule is in the description of ``nersize wcd`` in ``docs/nersize.md``, and the case is on the pending list under ``nersize:wcd``.
