# nersize

nersize reads a problem file, runs ngspice decks in a pool of workers and reports the sizing rules, the aged state, the worst-case distance of every bound and the sized design. Only its netlist reader (`nersize/lib/netlist.tcl`) exists today. This page holds the rules that the parts still to be built must follow where they go beyond the plan, "nersize and its first block". They come from the second review of the plan.

## Aging (`nersize age`)

The threshold shift of a device follows the stated power law in |V_GS|, temperature and time, with t^n and n = 1/6. For a switching device the stress factor is

    (cycle mean of (|V_GS| / 1 V)^(gamma/n))^n

over one steady cycle, which equals (|V_GS| / 1 V)^gamma for a device with a DC bias. The cycle mean of (|V_GS| / 1 V)^gamma would give 0.50 of the DC shift for a device stressed half of each cycle, where the law gives 0.5^(1/6) = 0.89. The hand check of one device's shift is made on a device with 50 % duty, because a DC-biased device gives the same number under both forms.

## Worst-case distance (`nersize wcd`)

The first pass linearises the figure at the worst corner and gives beta and s_w as in the plan. On every repeat at s_w the nominal figure f_0 in both beta formulas is replaced by f(s_w) - g.s_w, the linear model at s_w taken back to the nominal point. A distance that has not come within 0.05 sigma_f of its bound after three passes is reported as an error, never as a beta. The closed-form tests hold a quadratic figure (f = 10 - s - 0.1 s^2, lower bound 7, distance 2.42) beside the linear one.

Where the first linear beta exceeds 6, the figure is simulated at 6 sigma along the gradient instead of at s_w, because s_w can lie where the oscillator does not run (start-up against its 10 us bound gives a linear beta near 530). If the bound holds at 6 sigma, the linear beta is reported and marked as extrapolated. Otherwise the iteration goes on from that point.

## 400-sample comparison (`make mc400`)

A bound whose linear beta exceeds 6 is compared as extrapolated. Its beta is held against the sample formula, (f_0 - f_L) / sigma or (f_U - f_0) / sigma, rather than against a distance iterated far out, since the 0.7 MHz frequency bound lies near 40 sample sigmas from the mean.
