# RC relaxation oscillator

`rc_oscillator` is a two-threshold relaxation oscillator. A driver swings the timing resistor R_T rail to rail, R_T charges or discharges the timing capacitor C_T on the node `ramp`, and two comparators watch `ramp` against VH = 2/3 VDD and VL = 1/3 VDD. When `ramp` rises above VH, `comparator_h` resets the latch and the driver turns round. When it falls below VL, `comparator_l` sets it again. Each half-period is R_T C_T ln 2 plus the comparator, latch and driver delays, and since both thresholds are fractions of VDD and the driver swings to both rails, the supply cancels to first order.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.3 V nominal, 3.0 to 3.6 V |
| VSS | ground | |
| OUT | output | clock, rail to rail, high while C_T charges, specified with a 1 pF load |

The schematic is a hierarchy that the layout will follow, one xschem sheet and symbol per cell under `blocks/rc_oscillator/schematic/`. The bias, timing, logic and top sheets and the five symbols were written by the scripts in `tools/sheets/`, which put every wire end on a pin (for example `python3 tools/sheets/timing.py blocks/rc_oscillator/schematic/timing.sch` from the root). A size changed later in xschem is not carried back into the scripts. The top sheet names its symbols by their path from the repository's root, so xschem is started there with the kit's xschemrc, as the Makefile does.

| Cell | Contents |
|---|---|
| `bias` | beta multiplier with its start-up branch, gives VBN to both comparators |
| `timing` | R_T, C_T, the threshold divider and its decoupling |
| `comparator_h`, `comparator_l` | the two comparators (see docs/comparators.md) |
| `logic` | SR latch, the R_T driver and the output buffer |

Every device is an sg13_hv_nmos, sg13_hv_pmos, rppd or cap_cmim, and every rppd body is tied to VSS.

## Bias

The comparators were sized for a VBN made by 1 uA in a 2u/4u hv NMOS diode. Their loop delay is about a tenth of the period, so the bias current must not follow the supply. A resistor from VDD into that diode would give about 29 % more current at 3.6 V than at 3.0 V, which the plan estimates would use up the whole supply_sensitivity row, so we use a beta multiplier instead. Its diode XM1 is a 1u/4u device at 0.5 uA, which has the current density of the comparators' reference and so gives nearly the same VBN at half the current. XM2 is four such fingers with 216 kOhm of rppd (five 84 um units) in its source, and the PMOS mirror XM3 and XM4 closes the loop. A DC sweep of the bias cell alone at tt (a scratch deck, not committed) gave VBN = 0.783 V and 1.15 uA for the whole cell at 3.3 V, and VBN moved by 2.3 mV from 3.0 to 3.6 V.

A beta multiplier also has a state with no current at all. The start-up branch leaves it: XM5 and XM6, two 0.3u/40u PMOS in series, pull the node `st` up weakly, and XM8 then pulls the mirror gate `x` down until the loop conducts. Once VBN is up, XM7 (4u/4u) holds `st` near VSS and XM8 is off. The pull-up gates sit on VBN rather than on VSS, so their current falls once the bias runs. XC1 (0.49 pF) decouples VBN from the comparators' edges.

## Timing cell

R_T is eight rppd units of 0.5u/80u in series (326 kOhm at tt) and C_T one 35.7 um square cap_cmim (1.92 pF). The divider is eighteen 0.5u/240u units from VDD to VSS, six per segment, with VH after the sixth and VL after the twelfth, so the three segments can be interleaved in the layout. It draws 1.5 uA at 3.3 V, and each tap sees 495 kOhm.

Two effects move a tap away from its fraction of VDD at that impedance. A plain RC divider lags the supply ramp, and in a trial with 1 pF from each tap to VSS the edges bench still found VH 22 mV and VL 15 mV low at the first decision after the third output edge, at tt. The comparators also kick their taps at every edge, because the input pair's gate charge moves with the tail (an earlier probe of a 267 kOhm, 0.2 pF tap saw VH jump by 7.6 mV against the decision). So each segment has its own capacitor across it (XC2 to XC4, 0.94 pF each). Three equal capacitors divide exactly as the three equal segments do, so the taps follow VDD without a lag, and each tap still sees 1.9 pF against the kicks. Larger capacitors made it worse again in trials (30 um squares gave 4.9 mV at tt), because the kicks then decay too slowly between decisions.

The edges bench (`blocks/rc_oscillator/benches/edges.sp`) checks both effects at every corner. It counts the rising edges of `set` and `rst` through 0.3 V over the same whole cycles as the osc bench, so a runt that never reaches VDD/2 is counted too, and it reads each threshold where the ramp first crosses it after the third output edge.

## Logic

The latch is a pair of cross-coupled inverters with weak PMOS (0.5u/1u), and `set` and `rst` each drive a 2u/0.45u NMOS that pulls one side down. We first drew it from two NOR gates. Their series PMOS leave a floating node that the gate edges drove 3 V below VSS, and in trial 40-sample runs at tt (scratch netlists, not committed) between 3 and 18 runs stopped with "Timestep too small" under every integration method and tolerance we tried. The ratioed latch has no series stack. With it, every one of 200 samples runs (see Figures).

The latch starts in a defined state because C_T is empty at power-up. While `ramp` is below VL, `comparator_l` holds `set` high, so the latch comes up set and the driver charges C_T. The driver is one inverter (8u/3u, PMOS with two fingers) from `qb`, wide enough that its on-resistance is small against R_T, and the output buffer is two inverters from `q` sized for the 1 pF load.

## Figures

The osc bench (`blocks/rc_oscillator/benches/osc.sp`) ramps VDD from 0 in 1 us, runs to 11 us with a 1 pF load on OUT and counts edges of OUT at VDD/2 from the end of the ramp. Frequency and duty are taken over the whole cycles from the third rising edge on, and the supply current is the mean over the same cycles. Start-up runs from the end of the ramp to the second rising edge, which ends the first full cycle. A run whose transient stops early, whose output does not toggle four times, or which leaves fewer than two whole cycles prints no figures and exits non-zero. The time step is held at 0.5 ns (see below). With a 5 ns step an earlier latch flipped back within one step after a reset edge.

The table gives the figures of `signoff run signoff/rc_oscillator.toml` on the schematic netlist at the commit that added it. The binding rows hold supply current, duty cycle and start-up at the five corners at 3.3 V and 27 degC, and frequency at all seven. slow_cold and fast_hot feed the extremes rows, which are stretch rows.

| Figure | tt | ss | ff | sf | fs | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| Frequency (MHz) | 0.989 | 0.825 | 1.207 | 0.989 | 0.989 | 0.831 | 1.186 |
| Duty cycle (%) | 49.50 | 49.54 | 49.45 | 49.50 | 49.51 | 49.55 | 49.42 |
| Supply current (uA) | 15.32 | 13.20 | 17.94 | 15.33 | 15.25 | 11.64 | 21.01 |
| Start-up (us) | 1.79 | 2.24 | 1.39 | 1.79 | 1.79 | 2.26 | 1.89 |
| Extra latch edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| VH at decision (mV) | -1.0 | -1.0 | -1.1 | -1.0 | -1.0 | -0.8 | 0.3 |
| VL at decision (mV) | -2.1 | -1.8 | -2.5 | -2.2 | -2.1 | -1.5 | -2.4 |

## Supply and temperature

The supply bench (`blocks/rc_oscillator/benches/supply.sp`) runs the osc bench's transient and frequency measure three times, at 3.0, 3.3 and 3.6 V, and prints the largest minus the smallest frequency over the one at 3.3 V. The temperature bench (`temperature.sp`) does the same at -40, 27 and 125 degC. Both keep the process and passive corner of the run, and a run that fails the osc bench's edge checks at any point prints no figure. The table gives the figures of `signoff run signoff/rc_oscillator.toml` on the schematic at the commit that added the two benches.

| Corner | 3.0 V (MHz) | 3.3 V (MHz) | 3.6 V (MHz) | Supply change |
|---|---|---|---|---|
| tt | 0.9844 | 0.9892 | 0.9929 | 0.860 % |
| ss | 0.8216 | 0.8250 | 0.8282 | 0.810 % |
| ff | 1.2009 | 1.2067 | 1.2114 | 0.876 % |
| sf | 0.9846 | 0.9893 | 0.9932 | 0.876 % |
| fs | 0.9843 | 0.9889 | 0.9928 | 0.851 % |

The worst supply change is 0.876 % at ff, against the 1.5 % design target and the 2 % row. The frequency rises with the supply because the loop delays shrink. The period bench below gives 67.5 ns of delay at 3.0 V and 62.4 ns at 3.6 V at tt, while the ramp's time constant moves by only 0.1 %.

Over temperature at tt the frequency is 0.9999 MHz at -40 degC, 0.9892 MHz at 27 degC and 0.9685 MHz at 125 degC, a drift of 3.17 % against the 3.0 % stretch row. The miss is printed in the reason of the cells:rc_oscillator row of signoff/pending, because signoff keeps no pending row for a stretch row. Nearly all of it is the ramp's time constant. The period bench gives 642.5, 649.0 and 662.8 ns at the three temperatures, 3.1 % apart, and rppd's coefficients (170 ppm/K and 0.4 ppm/K2) alone move R_T by -0.96 % at -40 degC and +2.05 % at 125 degC. The loop delays grow by only 1.6 ns over the range. A small part of R_T in rhigh (-2300 ppm/K) would cancel the linear term, but it brings a third device kind into the timing cell and 5 % mismatch per unit, so we have not tried it.

## Mismatch

The frequency_mismatch row takes 40 fixed seeds at tt. The sigma of 40 samples is itself uncertain by about 22 %, so we design to 200 samples. The comparator rows are judged on the extracted layouts and the frequency row on the schematic.

| Figure | 40 samples (signoff run) | 200 samples | Design target |
|---|---|---|---|
| sigma/mean of frequency | 0.412 % | 0.415 % (mean 0.9883 MHz) | 0.75 % |
| comparator_h offset sigma | 2.06 mV | 2.33 mV | 4 mV |
| comparator_l offset sigma | 1.95 mV | 2.19 mV | 4 mV |

The 200-sample figures come from `signoff sim signoff/rc_oscillator.toml osc --corner tt --schematic --samples 200` and `signoff sim signoff/rc_oscillator.toml comparator --corner tt --samples 200`, and all 200 runs of each finished. A second draw of 200 samples for the comparators (`--seed 2`) gave 2.52 mV and 2.10 mV. So the 200-sample offset of `comparator_h` is 13 to 22 % above its 40-sample figure, and a comparator sized to the 40 samples alone would have less margin than it appears to. Both draws leave both comparators well under the 4 mV target. The parts of each offset are given in the comparators' notes.

With a 1 ns step the osc command stopped one run of 200 (sample 188, at 8.33 us) with "Timestep too small". With `set ngdebug` ngspice reported that the solution had gone to NaN, so a model evaluation failed rather than the circuit, and the KLU solver lost a different sample in the same way. This is why every oscillator bench holds the step at 0.5 ns.

## Period and duty by hand

Each half-period is the time the ramp takes between its turning points plus the loop delay, from the ramp crossing a threshold to the driver crossing VDD/2. During that delay the ramp runs past the threshold by the delay times its slope there, which is (VDD - VH)/RC at the top and VL/RC at the bottom, both 1.76 mV/ns at tt. So, with the peak at VH + t_h (VDD - VH)/RC and the floor at VL - t_l VL/RC,

    T_high = RC ln((VDD - floor)/(VDD - VH)) + t_h
    T_low  = RC ln(peak/VL) + t_l

R_T is eight units of 80 um by 0.5 um. The kit's rppd model widens each by 12 nm and adds 70 Ohm at each end, so a unit is 260 Ohm/sq x 80/0.512 + 140 Ohm = 40.77 kOhm and R_T is 326.1 kOhm. The timing cell's DC study (`blocks/rc_oscillator/study/timing_dc.sp`, `make timing-dc`) gave 326.12 kOhm at tt, a divider of 2196.3 kOhm against 18 x 122.0 kOhm by the same sum, and tap ratios of 0.66667 and 0.33333. C_T is 35.7 um square at 1.5 fF/um2 plus 0.04 fF/um of edge, 1.917 pF. RC is then 625.3 ns.

The period bench (`blocks/rc_oscillator/study/period.sp`, `make period`) measures the loop delays and the ramp's turning points in one steady cycle at tt. It gives t_h = 27.1 ns and t_l = 37.7 ns, of which the comparators take 25.8 and 37.7 ns to their own outputs at VDD/2. The latch has flipped by then, because the slow comparator edge turns the set or reset device on well below VDD/2.

| Figure at tt | By hand | Simulated |
|---|---|---|
| Period | 963.7 ns | 1011.3 ns |
| Frequency | 1.038 MHz | 0.9892 MHz |
| Ramp peak | 2.2477 V | 2.2462 V |
| Ramp floor | 1.0336 V | 1.0356 V |
| Driver duty | 49.72 % | 49.72 % |

The hand period is 4.7 % short, within the 10 % we allow. Most of the difference is capacitance on `ramp` beyond C_T. The bench also fits the ramp's time constant between 0.4 and 0.6 VDD, away from both decisions, and gets 649 ns, 3.8 % above R_T C_T. That is about 73 fF more, which is the size of the two input gates on `ramp` (20 um2 each). With 649 ns in the hand formula the period is 996.6 ns, 1.5 % short, and we did not separate that rest further. It may come from the input pair's Miller capacitance near each threshold.

Duty is measured a second way from the ramp itself. The ramp rises for 502.3 ns between its floor and its next peak and falls for 508.7 ns, which gives 49.68 %. The driver's edges give 49.72 % and the osc bench reads 49.50 % at OUT. So OUT's high time is 2.2 ns shorter than the driver's, which is the difference between the output buffer's and the driver's delays on the two edges. We did not measure the buffer's edges on their own. A swapped edge would read 50.32 % from the ramp and 50.50 % at OUT, well apart from both figures.

## Crossings

The rows' corners hold the process and the passives at the same end. The crossings study runs the osc bench on the schematic at the other combinations of ss or ff transistors, wcs or bcs resistors and capacitors, -40 or 125 degC and 3.0 or 3.6 V. It is run once, outside CI, with `make crossings`, which calls `signoff sim` on `blocks/rc_oscillator/study/study.toml`. That file adds the 14 corners to the block's configuration and nothing else, so the rows and limits are the specification's. slow_cold and fast_hot are the remaining two combinations and are in the table above. The figures are from the run at the commit that added the study.

| Crossing | Frequency (MHz) | Duty (%) | Supply current (uA) | Start-up (us) |
|---|---|---|---|---|
| ss_wcs_cold_3v6 | 0.837 | 49.60 | 13.63 | 2.21 |
| ss_wcs_hot_3v0 | 0.805 | 49.45 | 13.67 | 1.06 |
| ss_wcs_hot_3v6 | 0.811 | 49.52 | 15.48 | 2.26 |
| ss_bcs_cold_3v0 | 1.207 | 49.44 | 15.61 | 1.44 |
| ss_bcs_cold_3v6 | 1.219 | 49.49 | 18.14 | 1.39 |
| ss_bcs_hot_3v0 | 1.168 | 49.29 | 18.53 | 0.96 |
| ss_bcs_hot_3v6 | 1.179 | 49.38 | 20.75 | 1.59 |
| ff_wcs_cold_3v0 | 0.835 | 49.58 | 11.86 | 2.22 |
| ff_wcs_cold_3v6 | 0.842 | 49.61 | 14.03 | 2.18 |
| ff_wcs_hot_3v0 | 0.810 | 49.49 | 13.70 | 1.06 |
| ff_wcs_hot_3v6 | 0.816 | 49.55 | 15.67 | 2.24 |
| ff_bcs_cold_3v0 | 1.214 | 49.47 | 15.86 | 1.41 |
| ff_bcs_cold_3v6 | 1.225 | 49.52 | 18.60 | 1.37 |
| ff_bcs_hot_3v0 | 1.176 | 49.35 | 18.48 | 1.17 |

Every crossing meets the frequency, duty, supply current and start-up rows. The lowest frequency is 0.805 MHz (ss_wcs_hot_3v0), the highest 1.225 MHz (ff_bcs_cold_3v6), and the largest current 20.75 uA (ss_bcs_hot_3v6). Start-up falls into two groups, near 1 us and near 2.2 us. Where OUT's first rise after power-up crosses VDD/2 only after the 1 us supply ramp has ended, the osc bench counts it as the first edge and start-up ends one cycle earlier.

## Halved input device

A copy of the block with M2 of `comparator_h` at 5u against 10u for M1 shows what a halved input device does to the oscillator. `make halved` copies the tracked files to `build/halved`, applies `tests/faults/halved_input_rule.patch`, exports the copy's netlists, checks that the copy's block netlist holds M1 at w=10u and M2 at w=5u in `comparator_h`, and runs the osc bench on the schematic at tt.

| Figure at tt | Block | Halved copy |
|---|---|---|
| Frequency | 0.9892 MHz | 0.9627 MHz |
| Duty cycle | 49.50 % | 50.12 % |
| Supply current | 15.32 uA | 15.07 uA |

The trip point of `comparator_h` moves up by 40 mV (nersize, "The trip-point bench"), so the ramp charges further and the period grows by 2.7 %. The duty moves by only 0.62 %, because both half-periods run to the same raised threshold. The estimate of 0.16 % per 10 mV of offset in the plan ("nersize and its first block", "The oscillator") gives 0.64 %. So the duty_cycle row (45 to 55 %) cannot catch this fault on the schematic, and the matched-pair rule of `nersize check` catches it instead (the halved_input_rule fault).

## Design targets

| Design target | Worst figure on the schematic | |
|---|---|---|
| Frequency 0.8 to 1.25 MHz at every corner | 0.825 MHz (ss) to 1.207 MHz (ff) | met |
| Supply current at most 20 uA | 17.94 uA (ff) at the row's five corners, 21.01 uA at fast_hot | met at the row's corners, missed by 1.01 uA at fast_hot |
| Duty cycle 47 to 53 % | 49.42 % (fast_hot) to 49.55 % (slow_cold) | met |
| Start-up at most 5 us | 2.26 us (slow_cold) | met |
| Supply change at most 1.5 % | 0.876 % (ff) | met |
| sigma/mean of frequency at most 0.75 % | 0.412 % (40 samples), 0.415 % (200 samples) | met |
| Temperature drift at most 3.0 % (stretch row) | 3.17 % (tt) | missed by 0.17 % |
