# RC relaxation oscillator

`rc_oscillator` is a two-threshold relaxation oscillator. A driver swings the timing resistor R_T rail to rail, R_T charges or discharges the timing capacitor C_T on the node `ramp`, and two comparators watch `ramp` against VH = 2/3 VDD and VL = 1/3 VDD. When `ramp` rises above VH, `comparator_h` resets the latch and the driver turns round. When it falls below VL, `comparator_l` sets it again. Each half-period is R_T C_T ln 2 plus the comparator, latch and driver delays, and since both thresholds are fractions of VDD and the driver swings to both rails, the supply cancels to first order.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.3 V nominal, 3.0 to 3.6 V |
| VSS | ground | |
| OUT | output | clock, rail to rail, high while C_T charges, specified with a 1 pF load |

The schematic is a hierarchy that the layout will follow, one xschem sheet and symbol per cell under `blocks/rc_oscillator/schematic/`. The bias, timing, logic and top sheets and the five symbols were written by the scripts in `tools/sheets/`, which put every wire end on a pin (for example `python3 tools/sheets/timing.py blocks/rc_oscillator/schematic/timing.sch` from the root). `tests/sheets.test` fails when a committed sheet differs from its script's output, so sizes are changed in the scripts. The timing script also takes a number of rhigh units and an rppd length, which only the share study below uses. The top sheet names its symbols by their path from the repository's root, so xschem is started there with the kit's xschemrc, as the Makefile does.

| Cell | Contents |
|---|---|
| `bias` | beta multiplier with its start-up branch, gives VBN to both comparators |
| `timing` | R_T, C_T, the threshold divider and its decoupling |
| `comparator_h`, `comparator_l` | the two comparators (see docs/comparators.md) |
| `logic` | SR latch, the R_T driver and the output buffer |

Every device is an sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh or cap_cmim, and every resistor body is tied to VSS.

## Bias

The bias cell is a beta multiplier that gives VBN to both comparators. Its diode XM1 is a 1u/4u hv NMOS, and XM2 is four such fingers with 214.0 kOhm of rppd in its source. The PMOS mirror XM3 and XM4 (2u/4u each, as two fingers of 1u/4u) forces the same current, about 0.5 uA, through both. XM2 then runs at a quarter of XM1's current density and needs less gate-source voltage, and the difference lies across the resistor, so the current is set by the resistor and the 4:1 ratio rather than by the supply. The resistor is five 0.5u/84u units, each 260 Ohm/sq x 84/0.512 + 140 Ohm = 42.80 kOhm by hand from the kit's sheet resistance, width offset and end resistance. XM1 has the current density of the 1 uA, 2u/4u diode for which the comparators were sized, so it gives nearly the same VBN at half the current. XC1 (0.49 pF) decouples VBN from the comparators' edges.

A beta multiplier also has a state with no current at all, and the start-up branch leaves it. XM5, one 0.3u/80u PMOS from VDD, pulls the node `st` up weakly, and XM8 (1u/1u) then pulls the mirror gate `x` down until the loop conducts. Once VBN is up, XM7 (4u/4u) holds `st` near VSS and XM8 is off. XM5's gate sits on VBN rather than on VSS, so its current falls once the bias runs. At the normal point the branch carries 0.196 uA at tt (0.147 uA at slow_cold, 0.220 uA at fast_hot), 17 % of the cell's 1.144 uA, with `st` at 9 mV and XM8 below 0.1 nA.

The op of the start-up study's .ic deck (below) at tt gives VBN = 0.78243, 0.78347 and 0.78473 V at 3.0, 3.3 and 3.6 V, and 1.144 uA for the whole cell at 3.3 V (`signoff sim blocks/rc_oscillator/study/study.toml bias_ic --corner tt --schematic --samples 0 --at vdd=3.0,3.3,3.6` at 18a83c3), so VBN moves by 2.3 mV over the supply range. The bias must not follow the supply, because the comparators' loop delay is about a tenth of the period. A plain resistor from VDD into the comparators' diode would give about 29 % more current at 3.6 V than at 3.0 V, which the plan estimates would use up the whole supply_sensitivity row.

The layout's mirror is common-centroid, so XM3 and XM4 became two fingers each (ng = 2) with the same W and L. Most figures of this page come from runs before that change. On the schematic, `signoff sim` of the osc bench at tt, slow_cold and fast_hot and of the temperature bench at tt, on commit 7ff46ce and on the tree with the split mirror, moved the frequency at tt from 1.0046 to 1.0047 MHz, the supply current at tt from 15.42 to 15.37 uA and at fast_hot from 21.32 to 21.38 uA, the duty at tt from 49.498 to 49.494 % and the drift at tt from 0.311 to 0.324 %. Start-up at slow_cold stayed at 2.2835 us.

The start-up pull-up was first two 0.3u/40u PMOS in series. Both were on at the normal point, so their inner node `p` was held, yet in the last Newton iterate before the stop at the crossing ff_bcs_cold_3v0 one run found it near +1240 V, with every other node within 0.2 V of its accepted value. Runs of the block stopped with "Timestep too small" on small changes (that crossing, the temperature bench with three rhigh units, and trip decks on trees with a resized comparator), and ngspice named a bias node because those come first in its list. Gear integration, gmin and itl4 did not mend it in scratch runs, and we did not find the model term that runs away. The single device has no inner node and draws the same current. With it the frequency, duty and supply current at tt moved by at most 0.05 %, and start-up by 4 ns (1.756 to 1.752 us). The two-device pull-up is kept as `blocks/rc_oscillator/study/stacked_startup.patch`, which the convergence study (`make convergence`, `blocks/rc_oscillator/study/convergence.tcl`) applies to a copy of the tree as its baseline (see Convergence). The same bias_ic run on a copy of 7ff46ce with the patch applied gives 2.29 mV of VBN change from 3.0 to 3.6 V, so the single device left the supply rejection as it was. The patch holds the split mirror, so it applies to the present tree.

### Start-up

`make startup`, the last step of `make test`, runs the bias cell on its own from its zero-current state and checks that it reaches the normal point (final VBN within 1 % of the op's) in every case. The .ic deck (`blocks/rc_oscillator/study/bias_ic.sp`) starts a 20 us transient with VBN at VSS and `x` at VDD, at the seven corners of the limits file and the 16 crossings. The ramp deck (`bias_ramp.sp`) ramps the supply from 0 V in 1 us and in 100 us at slow_cold and fast_hot, and gives the supply at which VBN first passes 90 % of its final value. Every case is also run on a copy without XM8 (`no_startup_device.patch`), to show that the case can fail.

| Case | With XM8 | Without XM8 |
|---|---|---|
| .ic at the seven corners and 16 crossings | every case reaches the normal point (VBN 0.675 V at ff_wcs_hot_3v0 to 0.876 V at ss_bcs_cold_3v6) | every case stays at VBN below 2 mV |
| 1 us ramp at slow_cold | starts, VBN at 90 % with the supply at 2.53 V | ends at 0.414 V, stuck |
| 100 us ramp at slow_cold | starts at 1.05 V | ends at 0.415 V, stuck |
| 1 us ramp at fast_hot | starts at 3.6 V, 0.71 us after the ramp | starts at 3.6 V, 0.73 us after the ramp |
| 100 us ramp at fast_hot | starts at 0.92 V | starts at 1.84 V |

Without XM8 every .ic case stays below 2 mV of VBN, and both slow_cold ramps end near 0.41 V with a few pA in the cell, so these cases show the start-up at work. At fast_hot both ramps start without XM8 too, by leakage, so they show nothing about the start-up. The figures are from `make startup` on a clone of commit f779b9e.

## Timing cell

R_T is eight rppd units of 0.5u/72u and four rhigh units of 0.5u/2.05u in series (321.5 kOhm at tt), and C_T is four 17.825 um square cap_cmim in parallel (1.92 pF). The rhigh units hold R_T nearly constant over temperature (see Temperature and the rhigh share). The divider is thirty-six 0.5u/120u units from VDD to VSS, twelve per segment, with VH after the twelfth and VL after the twenty-fourth, so the three segments can be interleaved in the layout. It draws 1.5 uA at 3.3 V, and each tap sees 489 kOhm, the twelve units on one side in parallel with the twenty-four on the other (2199 kOhm x 2/9 by hand).

C_T and the divider took these shapes with the timing cell's layout. The kit's Magic generator draws a cap_cmim of at most 30 um a side (it clips a larger one with only a warning, and the first drawing of the cell extracted a 30 um C_T), so C_T became four units whose area and edge give the one 35.7 um square's 1.917 pF to 0.02 %. The divider had eighteen 240 um units, which would have made the timing cell about 360 um wide against about 200 um for the cells above it. Halving the units adds eighteen unit ends, and the divider's resistance rises by 0.11 % (2196.3 to 2198.8 kOhm in `make timing-dc`), while the taps stay at 0.66667 and 0.33333. On the schematic at tt the osc bench (`signoff sim signoff/rc_oscillator.toml osc --corner tt --samples 0`) gave 1.0046 MHz, 49.50 % duty and 15.42 uA with the new divider and the single 35.7 um C_T, as in the tables below, and 1.0042 MHz, 49.51 % and 15.38 uA with the four units as well (the schematic half of `make timing-splice`). We have not traced why the four units take 0.25 % less current.

Two effects move a tap away from its fraction of VDD at that impedance. A plain RC divider lags the supply ramp, and in a trial with 1 pF from each tap to VSS the edges bench still found VH 22 mV and VL 15 mV low at the first decision after the third output edge, at tt. The comparators also kick their taps at every edge, because the input pair's gate charge moves with the tail (an earlier probe of a 267 kOhm, 0.2 pF tap saw VH jump by 7.6 mV against the decision). So each segment has its own capacitor across it (XC2 to XC4, 25 um squares of 0.94 pF each). Three equal capacitors divide as the three equal segments do. Each rppd unit, though, has its own capacitance to the substrate on the divider's inner nodes, so the taps still lag a fast change of VDD, and the first period after power-up or after a fast supply step is off its steady value. Against the kicks each tap sees the capacitor to its own rail in parallel with the other two in series, 1.41 pF by hand. Larger capacitors made it worse again in trials (30 um squares gave 4.9 mV at tt), because the kicks then decay too slowly between decisions.

The edges bench (`blocks/rc_oscillator/benches/edges.sp`) checks both effects at every corner. It counts the rising edges of `set` and `rst` through 0.3 V over the same whole cycles as the osc bench, so a runt that never reaches VDD/2 is counted too, and it reads each threshold where the ramp first crosses it after the third output edge.

## Logic

The latch is a pair of cross-coupled inverters with weak PMOS (0.5u/1u), and `set` and `rst` each drive a 2u/0.45u NMOS that pulls one side down against them. The latch starts in a defined state because C_T is empty at power-up. While `ramp` is below VL, `comparator_l` holds `set` high, so the latch comes up set and the driver charges C_T. The driver is one inverter (8u/3u, PMOS with two fingers) from `qb`, wide enough that its on-resistance is small against R_T, and the output buffer is two inverters from `q` sized for the 1 pF load.

The latch was first two NOR gates. Their series PMOS left a floating node that the gate edges drove 3 V below VSS, and 40-sample runs at tt (scratch netlists, not committed) lost between 3 and 18 runs to "Timestep too small" under every integration method and tolerance we tried. The ratioed latch has no series stack, and no 200-sample run has stopped in it (see Mismatch for the runs that stop for another reason).

## Figures

The osc bench (`blocks/rc_oscillator/benches/osc.sp`) ramps VDD from 0 in 1 us, runs to 11 us with a 1 pF load on OUT and counts edges of OUT at VDD/2 from the end of the ramp. Frequency and duty are taken over the whole cycles from the third rising edge on, and the supply current is the mean over the same cycles. Start-up runs from the end of the ramp to the second rising edge, which ends the first full cycle. A run whose transient stops early, whose output does not toggle four times, or which leaves fewer than two whole cycles prints no figures and exits non-zero. The time step is held at 0.5 ns (see below). With a 5 ns step an earlier latch flipped back within one step after a reset edge.

The table gives the figures of `signoff run signoff/rc_oscillator.toml` on the schematic netlist, run on a clone of commit f779b9e, which holds the single-device start-up pull-up. The binding rows hold supply current, duty cycle and start-up at the five corners at 3.3 V and 27 degC, and frequency at all seven. slow_cold and fast_hot feed the extremes rows, which are stretch rows.

| Figure | tt | ss | ff | sf | fs | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| Frequency (MHz) | 1.0046 | 0.8295 | 1.2409 | 1.0046 | 1.0044 | 0.8221 | 1.2388 |
| Duty cycle (%) | 49.50 | 49.54 | 49.44 | 49.50 | 49.50 | 49.56 | 49.40 |
| Supply current (uA) | 15.42 | 13.20 | 18.23 | 15.50 | 15.35 | 11.55 | 21.32 |
| Start-up (us) | 1.75 | 2.22 | 1.34 | 1.75 | 1.75 | 2.28 | 1.77 |
| Extra latch edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| VH at decision (mV) | -1.2 | -1.1 | -1.4 | -1.2 | -1.2 | -0.8 | -0.1 |
| VL at decision (mV) | -2.2 | -1.9 | -2.7 | -2.2 | -2.2 | -1.5 | -2.6 |

rhigh's sheet resistance spreads further over the passive corners than rppd's (1020 to 1700 Ohm/sq against 234 to 286 Ohm/sq), so its share widens the frequency range: without rhigh the seven corners span 0.837 to 1.223 MHz, and with it 0.822 to 1.241 MHz (the share study below).

## Supply and temperature

The supply bench (`blocks/rc_oscillator/benches/supply.sp`) runs the osc bench's transient and frequency measure three times, at 3.0, 3.3 and 3.6 V, and prints the largest minus the smallest frequency over the one at 3.3 V. The temperature bench (`temperature.sp`) does the same at -40, 27 and 125 degC. Both keep the process and passive corner of the run, and a run that fails the osc bench's edge checks at any point prints no figure. The table gives the figures of the same signoff run as the table above.

| Corner | 3.0 V (MHz) | 3.3 V (MHz) | 3.6 V (MHz) | Supply change |
|---|---|---|---|---|
| tt | 1.0001 | 1.0046 | 1.0088 | 0.867 % |
| ss | 0.8259 | 0.8295 | 0.8328 | 0.829 % |
| ff | 1.2353 | 1.2409 | 1.2462 | 0.881 % |
| sf | 1.0003 | 1.0046 | 1.0089 | 0.862 % |
| fs | 0.9998 | 1.0044 | 1.0085 | 0.865 % |

The worst supply change is 0.881 % at ff, against the 1.5 % design target and the 2 % row. The frequency rises with the supply because the loop delays shrink. The period bench (see Period and duty by hand) run at tt with `--at vdd=3.0,3.6` gives 67.1 ns of loop delay at 3.0 V and 61.8 ns at 3.6 V, while the ramp's time constant moves by only 0.12 %.

## Temperature and the rhigh share

Over temperature at tt the frequency is 1.0015 MHz at -40 degC, 1.0048 MHz at 27 degC and 1.0016 MHz at 125 degC, a drift of 0.324 % against the 3.0 % stretch row (`signoff sim signoff/rc_oscillator.toml temperature --corner tt --schematic --samples 0` at 18a83c3). The same bench at ss and ff (`--corner ss,ff`, also at 18a83c3) gives 0.48 % and 0.59 %. The share study below ran before the start-up change.

R_T's share of rhigh sets the drift. rppd's coefficients (170 ppm/K and 0.4 ppm/K2) move an all-rppd R_T by -0.93 % at -40 degC and +2.01 % at 125 degC. rhigh runs the other way (-2300 ppm/K and 2.1 ppm/K2, so +16.4 % and -20.5 %). The share study (`make drift-share`) writes the timing sheet again in copies of the tree with 0, 2, 3, 4 and 5 rhigh units of 0.5u/2.05u (6.96 kOhm each at tt), gives the eight rppd units the length that holds R_T at 321.5 kOhm at tt, and runs the temperature bench at tt, ss and ff and the osc bench at the seven corners, on the schematic. The drift by hand is the frequency drift that R_T alone would give, from both kinds' tc1 and tc2 summed over the units and their ends (`blocks/rc_oscillator/study/rt_hand.tcl`, which `make timing-dc` also runs). The figures are from one run of `make drift-share` on the tree of commit 7d1542e, with the target's loop of the next commit, which goes on past a failed run; only the summary's layout changed after that run.

| rhigh units | Share of R_T | rppd unit | Drift by hand | Drift at tt | at ss | at ff |
|---|---|---|---|---|---|---|
| 0 | 0 % | 78.85 um | 2.91 % | 3.16 % | 3.11 % | 3.21 % |
| 2 | 4.33 % | 75.43 um | 1.21 % | 1.58 % | 1.31 % | 1.88 % |
| 3 | 6.49 % | 73.72 um | 0.54 % | 0.77 % | 0.56 % | run stopped |
| 4 | 8.66 % | 72 um | 0.56 % | 0.31 % | 0.46 % | 0.60 % |
| 5 | 10.82 % | 70.29 um | 1.37 % | 0.81 % | 1.33 % | 0.38 % |

| rhigh units | tt (MHz) | ss | ff | sf | fs | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| 0 | 1.0027 | 0.8365 | 1.2234 | 1.0030 | 1.0025 | 0.8419 | 1.2025 |
| 2 | 1.0038 | 0.8331 | 1.2319 | 1.0038 | 1.0036 | 0.8318 | 1.2204 |
| 3 | 1.0041 | 0.8313 | 1.2364 | 1.0042 | 1.0040 | 0.8269 | 1.2293 |
| 4 | 1.0047 | 0.8295 | 1.2409 | 1.0049 | 1.0045 | 0.8222 | 1.2389 |
| 5 | 1.0052 | 0.8277 | 1.2454 | 1.0052 | 1.0048 | 0.8172 | 1.2479 |

With three units the temperature bench at ff stopped at -40 degC with "Timestep too small" (see Mismatch for such stops). Repeated on its own with a 0.4 ns step (a scratch run), it gave 1.21 %.

We chose four units. They give the least drift at tt, and the drift at ss and ff stays under the design targets of 1.0 % at tt and 1.5 % at ss and ff. Five units also meet those targets but put fast_hot at 1.248 MHz, next to the 1.25 MHz design target, and three units leave 0.77 % at tt. Four units of 2.05 um hold the same 27.8 kOhm as the single 8.5 um unit drawn before them, so the figures hardly moved, and they let the share be set in whole units when the cell is laid out.

The drift by hand and the simulated drift at tt are 0.25 points apart with no rhigh and with four units, on opposite sides. The period bench at tt, run at the three temperatures (`make period` and the same bench with `--at temp=-40,125`), shows why. The ramp's time constant is 641.4, 638.4 and 639.7 ns at -40, 27 and 125 degC, while the hand R_T is 323.27, 321.45 and 321.63 kOhm, so the capacitance the ramp sees grows by 0.24 % from -40 to 125 degC. C_T's own coefficient (3.6 ppm/K in the kit) gives 0.06 % of that, and we take the rest to be the input devices' gate capacitance on `ramp`. That raises the period at the hot end against R_T alone, which adds to the drift of an all-rppd R_T and takes from the bow of the chosen one. The loop delays add 0.5 ns (63.95, 64.14 and 64.47 ns). The timing cell's DC study at the three temperatures (`signoff sim blocks/rc_oscillator/study/study.toml timing_dc --corner tt --schematic --samples 0 --at temp=-40,27,125`) gave 323.27, 321.45 and 321.63 kOhm, the hand figures to 0.01 kOhm.

Both kinds' coefficients have a square term, so what is left is a bow with its low point near room temperature. The square terms weighted by the two shares give about 0.55 ppm/K2, and a parabola of that curvature with equal values at -40 and 125 degC lies 0.55 ppm/K2 x 67 K x 98 K = 0.36 % below them at 27 degC, so no share brings the drift much below 0.3 %.

## Mismatch

The frequency_mismatch row takes 40 fixed seeds at tt. The sigma of 40 samples is itself uncertain by about 22 %, so we design to 200 samples. The comparator rows are judged on the extracted layouts and the frequency row on the schematic.

| Figure | 40 samples (signoff run) | 200 samples | Design target |
|---|---|---|---|
| sigma/mean of frequency | 0.558 % | 0.469 % over 199 runs (mean 1.0007 MHz), 0.482 % with `--seed 2` over all 200 (mean 1.0003 MHz) | 0.75 % |
| comparator_h offset sigma | 2.06 mV | 2.33 mV | 4 mV |
| comparator_l offset sigma | 1.95 mV | 2.19 mV | 4 mV |

The frequency figures are from the signoff run above and from `signoff sim signoff/rc_oscillator.toml osc --corner tt --schematic --samples 200` with and without `--seed 2`, on a clone of commit f779b9e. One run of the default draw stopped (see below), so signoff printed no sigma for it, and the 0.469 % is the sigma over the other 199 runs, read from their logs. The kit draws each instance's mismatch in netlist order, so removing one start-up device gave every later device a new draw, and these samples are not the ones that the earlier drawings used. The 40-sample figure rose from 0.449 % to 0.558 %, which is within the 22 % spread of a 40-sample sigma, while both 200-sample figures stayed where they were. Before the start-up change, with four rhigh units, the two 200-sample draws gave 0.470 % and 0.480 % over all 200 runs each. With one 8.5 um rhigh unit the two draws gave 0.430 % and 0.446 % over 199 runs each, and with no rhigh 0.415 % and 0.422 % over all 200. rhigh draws 5 % of sheet-resistance mismatch in the kit against 1.5 % for rppd, so its part adds about 0.1 % in quadrature. Four short units hold the same area as the one long unit. The step from 0.44 to 0.475 % between the two drawings, two draws each, is 1.7 times the standard error of that difference, and we have not separated it further. The comparator figures come from `signoff sim signoff/rc_oscillator.toml comparator --corner tt --samples 200` at the commit that added them, and the comparators have not changed since. All 200 comparator runs finished. A second draw of 200 samples for the comparators (`--seed 2`) gave 2.52 mV and 2.10 mV. So the 200-sample offset of `comparator_h` is 13 to 22 % above its 40-sample figure, and a comparator sized to the 40 samples alone would have less margin than it appears to. Both draws leave both comparators well under the 4 mV target. The parts of each offset are given in the comparators' notes.

With a 1 ns step the osc command stopped one run of 200 (sample 188, at 8.33 us) with "Timestep too small". With `set ngdebug` ngspice reported that the solution had gone to NaN, so a model evaluation failed rather than the circuit, and the KLU solver lost a different sample in the same way. This is why every oscillator bench holds the step at 0.5 ns.

With rhigh in R_T the 0.5 ns step no longer saves every run. With one 8.5 um unit, in each of the two frequency draws one run stopped with "Timestep too small" (sample 68 at 7.19 us, sample 20177 at 10.70 us), and with `set ngdebug` sample 68 again showed the solution at NaN. Each run finished when it was repeated on its own with a 0.4 ns step, and sample 68 also with a 0.3 ns step, with gear integration, with KLU and with reltol = 1e-4, at 1.0107 MHz each time within 0.02 %. With four units and the two-device start-up pull-up, all 400 runs of the two draws finished, but two runs without mismatch stopped in the same way and repeatably, the temperature bench of the three-unit share at ff at -40 degC (3.56 us) and the crossing ff_bcs_cold_3v0 (5.61 us). Both named a node of the bias cell, and both run to the end with the single pull-up (see Convergence).

With the single pull-up, one run of the default 200-sample draw still stopped, sample 153 at 2.25 us, naming `xdut.vbn`. With `set ngdebug` ngspice again reports the node at NaN. It stopped again at the same time when its deck was repeated unchanged, and it finished with a 0.4 ns step (1.0040 MHz), with gear integration (1.0042 MHz), with reltol = 1e-4 (1.0040 MHz) and with the load at 1.00001 pF (1.0040 MHz), each a scratch run of its deck. So a model evaluation that returns NaN at rare points remains, at about one run in two hundred with mismatch at tt, and we have not found which device gives it. The sigma above is over the runs that finished. The 40 samples of the signoff run all finish, and nersize's own Monte Carlo must expect such runs and report them.

## Convergence

`make convergence` (`blocks/rc_oscillator/study/convergence.tcl`, a study outside CI) compares the tree with the tree before the start-up change, which is the same copy with `stacked_startup.patch` applied. On both it runs `nersize check` on eight resized trees (each comparator matched group with both devices' W scaled by 0.7 and by 1.3), the two recorded stops, and the osc bench at ff_bcs_cold_3v0 and at tt with the 1 pF load nudged in 100 fixed steps of 10 ppm, at ngspice's default tolerances and with reltol = 1e-4. A stop in `nersize check` is read from the undecided runs of its closing line ("check: N rules failed, M runs undecided of R"), because it exits 1 for a broken rule too. The study passes when the tree runs every resized tree and both recorded stops, while the baseline still stops on both recorded stops and on at least one resized tree. The nudge rates are printed and not judged.

| Case | Tree | Baseline |
|---|---|---|
| cmp_h_pair at 0.7 (7u) and at 1.3 (13u) | runs, runs | runs, runs |
| cmp_h_mirror at 0.7 (4.2u) and at 1.3 (7.8u) | runs, runs | runs, runs |
| cmp_l_pair at 0.7 (7u) and at 1.3 (13u) | runs, runs | runs, runs |
| cmp_l_mirror at 0.7 (7u) and at 1.3 (13u) | runs, runs | runs, runs |
| osc at ff_bcs_cold_3v0 | runs, 1.2343 MHz | stops at 5.612 us on `xdut.xbias.s` |
| temperature at ff with three rhigh units | runs, 1.18 % drift | stops at 3.560 us on `xdut.vbn` |
| osc at ff_bcs_cold_3v0 and at tt, 100 nudged loads each, default and reltol = 1e-4 | 0 of 100 stop in each of the four sets | 0 of 100 stop in each of the four sets |

The figures are from one run of `make convergence` on the files of commit 6f422cc. On both trees every resized tree's `nersize check` finishes, with the least margin at 345 mV (xcmp_l.xm3 at fast_hot, with comparator_l's mirror at 1.3) and at 360 mV or more on the others. The nudged loads stop on neither tree.

The resized trees no longer tell the two trees apart, so the study fails with "the baseline stops on no resized tree", and the miss stands in `signoff/pending` as `misses:convergence_resized`. On the circuits of commit f779b9e, with the trip search then a bisection of fresh op runs, the baseline had stopped on five of the eight (4 and 4 of 28 trip decks for cmp_h_pair, 4 for cmp_h_mirror at 0.7, and 2 each for cmp_l_pair and cmp_l_mirror at 0.7). In the stopped deck that we opened then (comparator_l's pair at 0.7, at sf), gmin and source stepping failed and the op printed NaN for every figure. Those stops were fresh solves near mid-rail, which the search no longer makes (nersize, "The trip-point bench"). The recorded stops still show the repair, since both stop on the baseline and run on the tree. The mismatch stop of Mismatch above shows that a rare NaN in a model evaluation remains with the single pull-up.

The study also runs `nersize check` on two harsh trees, the tree with one comparator's matched mirror pushed into triode. Both devices of the mirror get one new size, so the match rule holds, and the mirror's output device must then fail the saturation rule at tt from decided runs, with no run undecided. `make convergence HARSH=1` runs them alone. On the files of commit ae2715d both pass (`make convergence HARSH=1`):

| Tree | Mirror W/L | Pushed device at tt | Rules failed (worst corner) | Undecided runs |
|---|---|---|---|---|
| cmp_h_mirror | 0.8u/20u (was 6u/2u) | xcmp_h.xm4, -161 mV | xcmp_h.xm4 -808 mV and xcmp_h.xm1 -727 mV (fast_hot) | 0 of 28 |
| cmp_l_mirror | 0.6u/32u (was 10u/4u) | xcmp_l.xm4, -192 mV | xcmp_l.xm4 -685 mV and xcmp_l.xm1 -95 mV (fast_hot) | 0 of 28 |

The diode-connected XM3 of each mirror cannot leave saturation, so the push shows on XM4. On comparator_h it also pulls the first stage's output node down until the input device XM1 fails with it, and the trip point at tt moves from 2.200 to 2.061 V. Every trip search of the cmp_h tree takes three or four sweeps except at ff, where both runs miss at their third sweep and end after five, at 0.501 and 0.499 of the supply. With the search of commit 18a83c3 both ff runs stopped with "sweep 3 of rst has no point below mid-rail" (a scratch run of the comparator's groups on the same sizes), and nersize then judged nothing.

## Period and duty by hand

Each half-period is the time the ramp takes between its turning points plus the loop delay, from the ramp crossing a threshold to the driver crossing VDD/2. During that delay the ramp runs past the threshold by the delay times its slope there, which is (VDD - VH)/RC at the top and VL/RC at the bottom, both 1.78 mV/ns at tt. So, with the peak at VH + t_h (VDD - VH)/RC and the floor at VL - t_l VL/RC,

    T_high = RC ln((VDD - floor)/(VDD - VH)) + t_h
    T_low  = RC ln(peak/VL) + t_l

R_T is eight rppd units of 72 um by 0.5 um and four rhigh units of 2.05 um by 0.5 um. The kit's rppd model widens each unit by 12 nm and adds 70 Ohm at each end, so an rppd unit is 260 Ohm/sq x 72/0.512 + 140 Ohm = 36.70 kOhm. The rhigh model narrows its unit by 80 nm and adds 160 Ohm at each end, so a unit is 1360 Ohm/sq x 2.05/0.42 + 320 Ohm = 6.958 kOhm, and R_T is 321.45 kOhm. `make timing-dc` prints this sum (`rt_hand.tcl`) beside the timing cell's DC study (`blocks/rc_oscillator/study/timing_dc.sp`), which gave 321.45 kOhm at tt, a divider of 2196.3 kOhm against 18 x 122.0 kOhm by the same sum, and tap ratios of 0.66667 and 0.33333. C_T was then one 35.7 um square at 1.5 fF/um2 plus 0.04 fF/um of edge, 1.917 pF, and RC was 616.2 ns. The divider of thirty-six 120 um units gives 2198.8 kOhm against 36 x 61.08 kOhm, and the four 17.825 um units of C_T give 1.918 pF.

The period bench (`blocks/rc_oscillator/study/period.sp`, `make period`) measures the loop delays and the ramp's turning points in one steady cycle at tt. It gives t_h = 26.7 ns and t_l = 37.4 ns, of which the comparators take 25.5 and 37.5 ns to their own outputs at VDD/2. The latch has flipped by then, because the slow comparator edge turns the set or reset device on well below VDD/2.

| Figure at tt | By hand | Simulated |
|---|---|---|
| Period | 950.1 ns | 995.2 ns |
| Frequency | 1.053 MHz | 1.0047 MHz |
| Ramp peak | 2.2477 V | 2.2463 V |
| Ramp floor | 1.0332 V | 1.0352 V |
| Driver duty | 49.71 % | 49.72 % |

The hand period is 4.5 % short, within the 10 % we allow. Most of the difference is capacitance on `ramp` beyond C_T. The bench also fits the ramp's time constant between 0.4 and 0.6 VDD, away from both decisions, and gets 638.4 ns, 3.6 % above R_T C_T. That is about 69 fF more, which is the size of the two input gates on `ramp` (20 um2 each). With 638.4 ns in the hand formula the period is 980.8 ns, 1.4 % short, and we did not separate that rest further. It may come from the input pair's Miller capacitance near each threshold.

Duty is measured a second way from the ramp itself. The ramp rises for 494.9 ns between its floor and its next peak and falls for 500.4 ns, which gives 49.73 %. The driver's edges give 49.72 % and the osc bench reads 49.50 % at OUT. So OUT's high time is 2.2 ns shorter than the driver's, which is the difference between the output buffer's and the driver's delays on the two edges. We did not measure the buffer's edges on their own. A swapped edge would read 50.27 % from the ramp and 50.50 % at OUT, well apart from both figures. The figures in this section are from `make period` and `make timing-dc` at commit 7d1542e. Run again on a clone of commit f779b9e, after the start-up change, `make period` gives a period of 995.4 ns, loop delays of 26.9 and 37.5 ns and a fitted time constant of 638.3 ns, so the hand check stands as it is.

## Crossings

The rows' corners hold the process and the passives at the same end. The crossings study runs the osc bench on the schematic at the other combinations of ss or ff transistors, wcs or bcs resistors and capacitors, -40 or 125 degC and 3.0 or 3.6 V. It is run once, outside CI, with `make crossings`, which calls `signoff sim` on `blocks/rc_oscillator/study/study.toml`. That file adds these corners to the block's configuration and nothing else, so the rows and limits are the specification's. slow_cold and fast_hot are the remaining two combinations and are in the table above. Since R_T holds rhigh, the frequency bows over temperature with its peak near room temperature, so the study also runs the fastest and slowest ends at 0 degC (ff_bcs_zero_3v6 and ss_wcs_zero_3v0), 16 corners in all. The figures are from `make crossings` on a clone of commit f779b9e.

| Crossing | Frequency (MHz) | Duty (%) | Supply current (uA) | Start-up (us) |
|---|---|---|---|---|
| ss_wcs_cold_3v6 | 0.829 | 49.60 | 13.49 | 2.23 |
| ss_wcs_hot_3v0 | 0.825 | 49.45 | 13.85 | 2.21 |
| ss_wcs_hot_3v6 | 0.832 | 49.50 | 15.64 | 2.18 |
| ss_bcs_cold_3v0 | 1.227 | 49.44 | 15.70 | 1.40 |
| ss_bcs_cold_3v6 | 1.239 | 49.49 | 18.31 | 1.36 |
| ss_bcs_hot_3v0 | 1.219 | 49.28 | 18.86 | 1.36 |
| ss_bcs_hot_3v6 | 1.231 | 49.36 | 21.18 | 1.33 |
| ff_wcs_cold_3v0 | 0.826 | 49.59 | 11.77 | 2.25 |
| ff_wcs_cold_3v6 | 0.833 | 49.62 | 13.95 | 2.21 |
| ff_wcs_hot_3v0 | 0.831 | 49.49 | 13.87 | 2.18 |
| ff_wcs_hot_3v6 | 0.837 | 49.54 | 15.78 | 2.15 |
| ff_bcs_cold_3v0 | 1.234 | 49.46 | 16.01 | 1.37 |
| ff_bcs_cold_3v6 | 1.245 | 49.51 | 18.72 | 1.34 |
| ff_bcs_hot_3v0 | 1.228 | 49.32 | 18.88 | 0.59 |
| ff_bcs_zero_3v6 | 1.246 | 49.49 | 19.15 | 1.33 |
| ss_wcs_zero_3v0 | 0.825 | 49.53 | 11.98 | 2.26 |

Every crossing runs to the end and meets the frequency, duty, supply current and start-up rows. Before the start-up pull-up became one device, ff_bcs_cold_3v0 stopped at 5.61 us with "Timestep too small" every time (see Convergence). The lowest frequency of the study is 0.8247 MHz (ss_wcs_zero_3v0), above slow_cold's 0.822 MHz, so the lower end is still set at a corner of the rows. The highest is 1.246 MHz at ff_bcs_zero_3v6, above both of its neighbours at -40 degC (1.245 MHz) and 125 degC (fast_hot, 1.239 MHz), so the upper end lies inside the temperature range, as the bow predicts, 4 kHz under the 1.25 MHz design target. The largest current is 21.18 uA (ss_bcs_hot_3v6). Without rhigh the study gave 0.805 to 1.225 MHz. Start-up falls into groups about one cycle apart (0.6 us, 1.3 to 1.4 us and 2.2 us), because C_T charges during the 1 us supply ramp and the osc bench counts only the edges of OUT that follow the ramp's end. Where the first half-cycle ends just after the ramp, as at ff_bcs_hot_3v0 (OUT rises at 1.054 us and falls at 1.122 us), that short pulse counts as the first edge and start-up ends one cycle earlier.

## Halved input device

A copy of the block with M2 of `comparator_h` at 5u against 10u for M1 shows what a halved input device does to the oscillator. `make halved` copies the tracked files to `build/halved`, applies `tests/faults/halved_input_rule.patch`, exports the copy's netlists, checks that the copy's block netlist holds M1 at w=10u and M2 at w=5u in `comparator_h`, and runs the osc bench on the schematic at tt. The figures are from `make halved` on a clone of commit 4ea5738, which gave the same figures as on f779b9e, beside the block's from the signoff run above.

| Figure at tt | Block | Halved copy |
|---|---|---|
| Frequency | 1.0046 MHz | 0.9779 MHz |
| Duty cycle | 49.50 % | 50.11 % |
| Supply current | 15.42 uA | 15.28 uA |

The trip point of `comparator_h` moves up by 40 mV (nersize, "An example report"), so the ramp charges further and the period grows by 2.7 %. The duty moves by only 0.61 %, because both half-periods run to the same raised threshold. The estimate of 0.16 % per 10 mV of offset in the plan ("nersize and its first block", "The oscillator") gives 0.64 %. So the duty_cycle row (45 to 55 %) cannot catch this fault on the schematic, and the matched-pair rule of `nersize check` catches it instead (the halved_input_rule fault).

## Design targets

| Design target | Worst figure on the schematic | |
|---|---|---|
| Frequency 0.8 to 1.25 MHz at every corner | 0.822 MHz (slow_cold) to 1.241 MHz (ff), and 0.825 to 1.246 MHz in the crossings study | met |
| Supply current at most 20 uA | 18.23 uA (ff) at the row's five corners, 21.32 uA at fast_hot (21.38 uA at 18a83c3) | met at the row's corners, exceeded at fast_hot by 1.32 uA (1.38 uA at 18a83c3), where the supply_current_extremes stretch row allows 25 uA |
| Duty cycle 47 to 53 % | 49.40 % (fast_hot) to 49.56 % (slow_cold) | met |
| Start-up at most 5 us | 2.28 us (slow_cold) | met |
| Supply change at most 1.5 % | 0.881 % (ff) | met |
| sigma/mean of frequency at most 0.75 % | 0.558 % (40 samples), 0.469 % and 0.482 % (200 samples) | met |
| Temperature drift at most 1.0 % at tt, 1.5 % at ss and ff | 0.324 % (tt), 0.48 % (ss), 0.59 % (ff) | met |
