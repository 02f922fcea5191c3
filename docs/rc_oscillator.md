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

The 40 mismatch samples at tt give a sigma/mean of frequency of 0.412 %. We design to a 200-sample figure, because the sigma of 40 samples is itself uncertain by about 22 %. `signoff sim signoff/rc_oscillator.toml osc --corner tt --schematic --samples 200` gives 0.415 % (mean 0.9883 MHz), and all 200 runs finish. With a 1 ns step the same command stopped one run of 200 (sample 188, at 8.33 us) with "Timestep too small". With `set ngdebug` ngspice reported that the solution had gone to NaN, so a model evaluation failed rather than the circuit, and the KLU solver lost a different sample in the same way. This is why both benches hold the step at 0.5 ns.

| Design target | Worst figure on the schematic | |
|---|---|---|
| Frequency 0.8 to 1.25 MHz at every corner | 0.825 MHz (ss) to 1.207 MHz (ff) | met |
| Supply current at most 20 uA | 17.94 uA (ff) at the row's five corners, 21.01 uA at fast_hot | met at the row's corners, missed by 1.01 uA at fast_hot |
| Duty cycle 47 to 53 % | 49.42 % (fast_hot) to 49.55 % (slow_cold) | met |
| Start-up at most 5 us | 2.26 us (slow_cold) | met |
| sigma/mean of frequency at most 0.75 % | 0.412 % (40 samples), 0.415 % (200 samples) | met |

Two figures for the next step come from `signoff sim signoff/rc_oscillator.toml osc --schematic --samples 0` with `--at vdd=3.0,3.3,3.6` at each of the five process corners and with `--at temp=-40,27,125` at tt. Over the supply range the frequency moves by at most 0.88 % (sf), against the 2 % row. Over temperature it moves by 3.17 % at tt, against the 3.0 % stretch row, and R_T alone moves by about 3.0 % over that range with the kit's rppd coefficients (170 ppm/K and 0.4 ppm/K²).
