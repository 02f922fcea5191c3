Design review findings
======================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - DR-1
     - An upper bound (supply current 15 uA, sigma 0.2 uA, bound 25 uA) took the lower bound's sign, so s_w stepped away from the bound and the iteration never converged.
     - serious
     - beta = (f_U - f_0) / sigma_f and s_w = +beta g / abs(g) for an upper bound.
     - Fixed in the plan only, not built yet (``nersize:wcd``).
   * - DR-2
     - A start with a negative beta or a broken aged rule is answered "infeasible" by tcllib's ``solveLinearProgram``, which has no phase one.
     - serious
     - The step's linear program goes to glpsol in CPLEX LP form, with an elastic slack on each rule.
     - Fixed in the plan only, not built yet (``nersize:sizing``).
   * - DR-3
     - With the ramp held at a fixed voltage, a 5 mV delvto step took an input device's margin from 0.91 V to 0.015 V, so the margins flipped with the offset.
     - serious
     - A slow DC loop servos each comparator to its own trip point at every corner, fresh and aged, and its devices are judged only there.
     - ``check-offset-steps`` for the fresh state. The aged state is not built yet (``nersize:rules:aged``).
   * - DR-4
     - With an empty HOME and no ``.spiceinit`` in its folder, a deck stopped at "Could not find library file cornerMOShv.lib", because the machine's default PDK is sky130A.
     - serious
     - nersize writes the kit's OSDI lines and search path into every run folder and sets PDK=ihp-sg13g2.
     - ``pool-dr4``
   * - DR-5
     - The 400-sample comparison set betas of different corners side by side (0.11 against 0.28 per sigma), and five bounds at 95 % each would fail a correct tool 23 % of the time.
     - serious
     - ``nersize wcd`` is pinned to tt, 3.3 V and 27 degC for the comparison, with per-side signs, a Bonferroni family-wise 95 % and a probe bound two sample sigmas out.
     - Fixed in the plan only, not built yet (``study:mc400``).
   * - DR-6
     - Judged at the problem file's 3.6 V, supply_current at fast_hot gave 25.3 uA and a negative beta for a row that signoff passes, and a stretch row pinned the objective.
     - serious
     - Each row's corners, ranges, statistic and stretch flag come from the limits file, the objective is the least beta of the binding rows, and sigma_f / f at tt of at most 0.75 % is a constraint.
     - ``points-frequency`` and ``points-supply-current`` for the planned points. The objective is not built yet (``nersize:sizing``).
   * - DR-7
     - On the flat, renumbered extracted netlist, ``alter @n.xcmp_h.xm1...`` names no device, so the aged run is void or is silently measured on the schematic.
     - serious
     - ``nersize age`` finds devices by kind and takes each stress from the instance's own nets.
     - Fixed in the plan only, not built yet (``nersize:aging``).
   * - DR-8
     - One worst-case distance run needed 3,200 to 15,500 transients, 1.3 to 22 h on two cores.
     - minor
     - One forward-difference screen keeping 99 % of the variance, gradients shared between bounds, a three-cycle deck from a near-steady start, the run cache and a printed budget of 1,500 runs.
     - Fixed in the plan only, not built yet (``nersize:wcd``).
   * - DR-9
     - Each sizing step needed a new worst-case distance and 432 design-gradient runs, 1.5 to 5 h a step, so the area study took days.
     - minor
     - A step re-runs only f(s_w) for each bound and refreshes the gradients every fourth step or when a beta moves by more than one, 300 runs a step.
     - Fixed in the plan only, not built yet (``nersize:sizing``).
   * - DR-10
     - The first two steps of the order of work took about 6 h and 8 h against a three-hour budget.
     - minor
     - Step 1 is the two comparators alone, and the block's layout is split by hierarchy into cells that are signed off one by one.
     - Fixed in the plan only, in its order of work.
   * - DR-11
     - A halved input device moves duty by at most about 1.4 % against a 5-point band, and with no locked list of open items the uncaught fault would fail signoff's faults check.
     - serious
     - A locked list holds the open rows, the miss stands as a row with its measured duty, the design is never weakened, and the matched-pair rule catches the fault.
     - ``make halved`` for the measured duty, ``check-halved`` and the ``halved_input_rule`` fault in ``make signoff``. The duty entry is not built yet (``faults:halved_comparator_input``).
   * - DR-12
     - Start-up's first linear beta near 530 asks for about 4 V of threshold error, where the oscillator cannot run, and the frequency bound's iterated 57 fails against the samples' 40.
     - serious
     - A first linear beta above 6 is checked by a run at 6 sigma, and if the bound holds there the linear beta is reported as extrapolated.
     - Fixed in the plan only, not built yet (``nersize:wcd``, ``study:mc400``). Worked in case 1 below.
   * - DR-13
     - For a device at 3.3 V during half of each cycle, the cycle mean of abs(V_GS)^gamma gives 0.50 of the DC shift where the power law gives 0.89, so a 1.25 % aged shift reads 0.70 % and passes the 1.0 % row.
     - serious
     - S = (cycle mean of (abs(V_GS) / 1 V)^(gamma/n))^n.
     - Fixed in the plan only, not built yet (``nersize:aging``). Worked in case 2 below.
   * - DR-14
     - On f = 10 - s - 0.1 s^2 with f_L = 7, repeats with the nominal f_0 settle at 2.11 (f = 7.45 there), and f(s_w) in its place gives -0.56 for a passing design.
     - serious
     - On a repeat f(s_w) - g·s_w replaces f_0, after at most three repeats an unconverged distance is an error, and a quadratic closed-form test sits beside the linear one.
     - Fixed in the plan only, not built yet (``nersize:wcd``). Worked in case 3 below.
   * - DR-15
     - After a patch to ``comparator_h.sch`` only comparator_h is remade, because signoff keeps file times in its copy, so the block's netlist and GDS stay unpatched and duty does not move.
     - serious
     - The block's netlist depends on every sheet and symbol of its hierarchy and its GDS on every cell's, and a figure is recorded only after the copy is checked for the patched size.
     - ``build-block-after-*`` for the netlist, and the size check in ``make halved``. The block's GDS is not built yet (``cells:rc_oscillator``).
   * - DR-16
     - On a 10u/2u hv NMOS at tt the gds knee misses PSP's vdss by 9 to 237 mV, so a 5 mV check against a DC sweep never passes a correct tool.
     - serious
     - A lone device biased at nersize's terminal voltages must give the same V_DS and vdss within 5 mV, and its knee must lie within 25 % of vdss.
     - ``check-lone-nmos``, ``check-lone-pmos`` and ``check-lone-mirror``
   * - DR-17
     - The schematic item and the cells item were each several times the three-hour budget.
     - minor
     - The schematic is split into the hierarchy with the osc bench and the sweep benches with the studies, and the cells into the timing cell, the bias and logic cells and the comparators' matching.
     - Fixed in the plan only, in its order of work.
   * - DR-18
     - A second unnamed fault entry on the halved-input patch either stops the faults check or leaves its pending row covering the caught entry.
     - serious
     - The rule's entry is named ``halved_input_rule`` and the duty entry ``halved_comparator_input``, which matches its pending row.
     - The faults check in ``make signoff`` for ``halved_input_rule``. The duty entry is not built yet (``faults:halved_comparator_input``).
   * - DR-19
     - tcllib hashes in pure Tcl (1.9 s for one 794 KB OSDI file, up to 5.5 s a key), so the pool's speedup stays near 2 and a cached rerun costs as much as the first.
     - minor
     - Each model file is digested once, and the digest is kept on disk by path, size and time.
     - ``make bench-pool`` and ``pool-cache``
   * - DR-20
     - VH run 100 um beside DRV at minimum Metal2 space would couple about 8 fF to each driver edge and leave a tap error at the next decision outside the ±3 mV threshold rows.
     - serious
     - A floorplan fixes each cell's place, each pin's edge and a strip that only ramp, VH and VL may use.
     - The bias cell's pins sit on its floorplan edges (VDD north, VBN east, VSS south, ``docs/layout.md``). The timing and logic cells and the block are not laid out yet (``cells:rc_oscillator``).
   * - DR-21
     - The kit's hv subcircuits take no delvto parameter and the extracted comparator_h defines only that cell, so the aged netlist cannot hold the shifts and the osc bench has no block to run.
     - serious
     - The aged state is a file of alter lines loaded before the transient, and a test splices the extracted comparator_h into the block's netlist.
     - Fixed in the plan only, not built yet (``nersize:aging``).
   * - DR-22
     - A redrawn comparator sheet or a moved layout library leaves a hunk of ``halved_input_rule.patch`` or ``shorted_comparator_output.patch`` that will not apply, which counts as no catch and fails CI.
     - serious
     - Every step that touches a patched file re-bases the patch and runs the faults check and ``make halved``.
     - The faults check in ``make signoff``, and ``make halved``.
   * - DR-23
     - A 40 mV offset on VH moves duty by only about 0.6 points because the period grows with the high time, so the duty row (45 to 55 %) cannot catch the halved input.
     - serious
     - The design is kept. The duty entry is made as specified, its open row carries the formula and the measured duty of either comparator at the five corners, and the rule check catches the fault.
     - ``make halved`` for comparator_h at tt. The entry and the five-corner table are not built yet (``faults:halved_comparator_input``).
   * - DR-24
     - With every stress read from abs(V_GS), the driver's NMOS at 3.6 V and V_DS near 0 would get the largest hot-carrier shift and comparator_h's XM7 at 3.2 V of V_DS almost none.
     - serious
     - BTI reads abs(V_GS) and hot carriers read V_DS while the device conducts, each with its own exponent, and the two shifts add.
     - Fixed in the plan only, not built yet (``nersize:aging``).
   * - DR-25
     - With a 10 mV aged shift loaded after the vector, the forward step on xcmp_h.xm1 applies -8.4 mV instead of +1.57 mV, because the last alter of delvto wins.
     - serious
     - nersize writes one alter per instance and quantity, holding the aged shift plus s_k sigma_k.
     - Fixed in the plan only, not built yet (``nersize:wcd``).
   * - DR-26
     - supply.sp resets between its supplies, which drops every alter, so each perturbed run gives the nominal supply change, sigma_f is zero and beta is infinite.
     - serious
     - The supply row runs as three short decks with the supply written into each, a bench that resets is refused when it carries alter lines, and a zero sigma_f is an error.
     - Fixed in the plan only, not built yet (``nersize:wcd``).
   * - DR-27
     - At ff the upper frequency bound's beta is about 38, and "the bound holds at 6 sigma" also holds for a reversed or halved gradient.
     - serious
     - At 6 sigma the simulated change must point toward the bound and lie within 15 % of the linear 6 sigma_f, or the iteration goes on from there.
     - Fixed in the plan only, not built yet (``nersize:wcd``).
   * - DR-28
     - Four comparisons at 95 % with a one-sample tolerance fail a correct vector 52 % of the time, and on an 80 um rppd a dropped "1 +" in nsmm moves R by only 0.11 of its sigma.
     - serious
     - The test uses the two-sample error with a Bonferroni z of 2.50, and the nsmm mean is read back from the instance's parameters.
     - Fixed in the plan only, not built yet (``nersize:wcd``).
   * - DR-29
     - Scaled by 1 / sqrt(m W L), the kit's absolute 3 nm spreads of W and L would give the logic's 0.5u/0.45u devices 6.3 nm.
     - minor
     - Only delvto and factuo are scaled by area.
     - Fixed in the plan only, not built yet (``nersize:wcd``).
   * - DR-30
     - With the default reltol a 0.1 uV delvto step moved f by up to 2.6e-4 and idd by up to 0.56 %, as much as a one-sigma step, which caps the supply row's beta near 6.
     - serious
     - Every nersize deck sets reltol = 1e-4, the short deck averages the current between the ramp's crossings of VDD/2, and a test holds a 1e-6 sigma step under a stated floor.
     - Fixed in the plan only, not built yet (``nersize:wcd``).
   * - DR-31
     - The short deck starts near steady state and prints no startup_us, so the start-up row stops on a missing figure or a zero sigma.
     - serious
     - Start-up is screened and linearised on the full osc deck, about 200 runs a state within the 1,500 budget.
     - Fixed in the plan only, not built yet (``nersize:wcd``).
   * - DR-32
     - With rhigh in R_T the upper bound's worst point moves to an edge (ff, bcs, 3.6 V, near 0 degC) that ``make crossings`` did not run, and the 0.805 MHz example goes stale.
     - minor
     - The worst point is held against ``signoff sim`` on a study corner placed at its pairing, supply and temperature, and 0.805 MHz is quoted as the figure before the rhigh change.
     - Fixed in the plan only, not built yet (``nersize:worst_pick``, ``nersize:crosscheck``).
   * - DR-33
     - Swept as a bound, frequency_mismatch (figure osc.freq_mhz, at most 0.01 on sigma/mean) reads 1.2 MHz at ff against 0.01, a failure that signoff never reports.
     - serious
     - Rows with a samples key are statistics and get no worst point.
     - Fixed in the plan only, not built yet (``nersize:worst_pick``).
   * - DR-34
     - The inner node of the bias cell's two stacked 0.3u/40u start-up PMOS ran to about +1240 V in Newton's last iterate, so ff_bcs_cold_3v0 stopped at 5.61 us and trip decks on resized trees failed.
     - serious
     - The two PMOS are one 0.3u/80u start-up device with no inner node.
     - The two recorded stops of ``make convergence`` against the stacked tree as baseline, ``make crossings`` at all 16 crossings, and ``make startup`` with and without XM8. The study's resized trees no longer tell the trees apart since the trip search follows one branch (``misses:convergence_resized``).
   * - DR-35
     - The trip search of comparator_l ended at 0.53 of the rail at slow_cold, where the high end had converged only through ngspice's transient-op fallback to a state that is no DC solution, and its margins were judged there.
     - serious
     - The search is a chain of dc sweeps that follows one branch, an op that needed the fallback is an error, both bracket ends are read where the sweep set them, and a margin counts only where both levels lie within 0.45 to 0.55 and within 0.02 of each other.
     - ``trip-band-step``, ``trip-step-wide``, ``trip-band-edges``, ``trip-band-one-end``, ``trip-output-high``, ``trip-fallback-line``, ``trip-fallback-pool``, ``trip-level-missing``, ``trip-level-garbled`` and the ``trip-standin-*`` cases, and ``make rules``, whose report gives both ends' levels at every corner.
   * - DR-36
     - On a tree with a comparator's mirror sized into triode, the trip search of comparator_h at ff stopped with "sweep 3 of rst has no point below mid-rail", and nersize check then wrote no report although its other runs broke the rule at tt by about 300 mV. A fresh op within tolerance had moved the crossing by about 8 uV against a 1 % extra of 1 uV. Nine inverters in a row stopped with a sweep that started below mid-rail.
     - serious
     - A sweep that misses is run again from its start with twice its span, up to the far end of the last sweep that crossed, a low start steps back 1, 10 and 100 spans, every sweep counts against a cap of ten, and a search that cannot meet DR-35's rule ends unresolved with its bracket. nersize check always writes its report, lists stopped and unresolved runs as undecided and exits 1 on them, and closes with "check: N rules failed, M runs undecided of R".
     - ``trip-standin-miss``, ``trip-standin-sweep-cap``, ``trip-standin-floor``, ``trip-standin-five``, ``trip-standin-nine``, ``trip-standin-fifteen``, ``trip-standin-schmitt``, ``trip-standin-back-cap``, ``check-stop-first``, ``check-stop-last``, ``check-state`` and ``check-summary``, and the two harsh trees of ``make convergence HARSH=1``.

The findings, their failing cases and the figures in them are those of the plan's review ("Design review of the first plan", its first to sixth reviews, its review of the landed R_T change and the cases it ran again after the repairs of DR-34 and DR-35), and the plan is "nersize and its first block". A serious finding would give a wrong figure or verdict, or leave a row or a check unable to run. A minor one costs time or leaves a stale example, with no wrong result. Tests are named as in ``tests/*.test`` and targets as in the Makefile. A finding that is fixed in the plan only has its fix written into the plan and nothing in the tree yet. Where a row of ``signoff/pending`` covers it, that row is named, and it stands until the fix is built. The measured duty of the halved copy is in the notes on the oscillator ("RC relaxation oscillator", Halved input device).

The second review's three cases were worked by hand and in tclsh, with no simulation, before the oscillator existed. Their figures are estimates from the 1.0 MHz target and the 0.75 % mismatch constraint of the sizing. Each script is in ``tests/cases/plan_review/`` and its output is quoted below.

Case 1: worst-case points far out in sigma
------------------------------------------

Start-up is about 2 us at tt with a sigma near 0.015 us, so against the 10 us bound the first linear beta is 533. One sigma is about 7.5 mV of threshold error, so s_w asks for 4.0 V of it. The ramp never gets there, OUT has no edge and the run is an error. The 0.7 MHz bound is 57.1 sigma of period away when the period moves linearly, against the 400-sample formula's 40.0, a ratio far outside beta's sampling interval.

``case1.tcl`` printed::

   startup: beta 533, threshold error at s_w 4.00 V, VDD 3.3 V
   startup at 6 sigma: 2.090 us, threshold error 45 mV
   frequency: period +42.9 %, 57.1 sigma of period, sample formula 40.0, ratio 1.429
   frequency at 6 sigma: 0.957 MHz
   sampling interval of beta at 400 samples: +-9.1 %

At 6 sigma both figures are still ones the oscillator can run, so the check at 6 sigma of DR-12 holds and the frequency row reports about 40 beside the samples' 40.

Case 2: stress of switching devices
-----------------------------------

The thesis "On the Sizing of Analog Integrated Circuits towards Lifetime Robustness" (section 2.2.2) gives a shift that grows with t^n, n = 1/6, without recovery. A device at 3.3 V for half of each cycle is stressed for half of the mission, so the law gives 0.5^(1/6) = 0.891 of the DC shift, while the cycle mean gives 0.500 whatever gamma is. ``case2.tcl`` steps the law through 2,000 cycles of 100 points and compares it with the cycle mean and with the rule of DR-13. It printed::

   gamma 2: power law 0.891, plan 0.500, rule 0.891 of the DC shift, law over plan 1.78
   gamma 3: power law 0.891, plan 0.500, rule 0.891 of the DC shift, law over plan 1.78
   aged row: plan reads 0.70 %, power law gives 1.25 %, limit 1.00 %
   DC at 3.3 V, gamma 3: plan 35.937, rule 35.937

A DC-biased device gives the same number under both forms, so the hand check of the shift is made on a device with 50 % duty.

Case 3: repeated worst-case step on a curved figure
---------------------------------------------------

Take one unit-variance parameter, f = 10 - s - 0.1 s^2 and a lower bound of 7, which is reached at s = 2.416. The first pass gives beta = 3.00. With the nominal f_0 on every repeat the distance settles at 2.110 with f = 7.445, never within 0.05 sigma_f of the bound, and with f(s_w) in its place the second pass gives -0.563. A linear test figure puts the first s_w on the bound, so it passes every reading. ``case3.tcl`` printed::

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

The rule of DR-14, beta = (f(s_w) - g·s_w - f_L) / sigma_f for a lower bound, is the linear model at s_w carried back to the nominal point (equations 4.45 to 4.49 of the thesis). Its fixed point is the bound itself, so it also lands there with forward-difference gradients.
