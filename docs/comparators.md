# Comparators

The oscillator's ramp is compared with two thresholds, VH = 2/3 VDD and VL = 1/3 VDD. `comparator_h` watches the upper one and `comparator_l` the lower one. Both are open-loop two-stage comparators with an inverter at the output, and both assert OUT when INP is above INN. In the oscillator `comparator_h` gets the ramp on INP and VH on INN, and `comparator_l` gets VL on INP and the ramp on INN, so each output rises when the ramp leaves the band between the thresholds.

| Pin | Direction | Description |
|---|---|---|
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | CMOS level, high when INP > INN |
| VBN | input | gate of the block's diode-connected bias hv_nmos (2u/4u at 1 uA) |
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | |

## Input pair type

At the slow_cold corner (ss, 3.0 V, -40 degC) VL is 1.0 V and VDD - VH is 1.0 V, and the hv devices need about 0.9 to 1.0 V of gate-source voltage at their operating current. An NMOS pair at VL therefore leaves its tail with too little drain voltage, and a PMOS pair at VH starves its own tail in the same way. So `comparator_h` uses an NMOS pair with a PMOS mirror load and a PMOS second stage, and `comparator_l` uses a PMOS pair with an NMOS mirror load and an NMOS second stage.

We checked this with a DC run of each cell held at its trip point at slow_cold, from the schematic netlists, during sizing (the probe deck is not committed). The tail's saturation margin V_DS - V_DSAT was 0.84 V for `comparator_h` at VH and 0.62 V for `comparator_l` at VL. With the pairs swapped it was 0.04 V for the NMOS pair at VL and -0.08 V for the PMOS pair at VH, both under the 100 mV of the sizing rule.

## Sizing

| Device | comparator_h | comparator_l |
|---|---|---|
| XM1, XM2 input pair | hv_nmos 10u/2u, ng = 2 | hv_pmos 10u/2u, ng = 2 |
| XM3, XM4 mirror load | hv_pmos 6u/2u, ng = 2 | hv_nmos 10u/4u, ng = 2 |
| XM5 tail, 2.5 uA | hv_nmos 5u/4u | hv_pmos 10u/4u |
| XM6 second stage | hv_pmos 3u/0.5u | hv_nmos 2.5u/0.5u |
| XM7 second-stage current source, 3 uA | hv_nmos 3u/2u | hv_pmos 6u/2u |
| XM8, XM9 inverter | hv_pmos 1u/0.45u, hv_nmos 0.5u/0.45u | the same |
| XM10, XM11 | second inverter, as XM8 and XM9 | PMOS bias, hv_nmos 1u/4u and hv_pmos 2u/4u at 0.5 uA |

The input pair and the mirror load set the offset. The kit gives a threshold sigma of 7 mV um for hv_nmos and 4.5 mV um for hv_pmos, so a 20 um2 device has 1.6 mV (NMOS) or 1.0 mV (PMOS). A mirror device's threshold reaches the input scaled by its own gm over the pair's. In `comparator_h` the NMOS pair runs at gm/Id of 18.3 per volt and the PMOS mirror at 9.9, so the mirror enters at 0.55 and the pair dominates. In `comparator_l` the PMOS pair runs at only 12.2 per volt, while the longer NMOS mirror runs at 13.8, so the mirror enters at 1.13 and adds more offset than the pair. This is why that mirror is kept at 40 um2. A 12 um2 mirror took the offset sigma of `comparator_l` to between 3.5 and 4.1 mV in two 40-sample runs. The target is 4 mV per comparator, so that the two thresholds together leave the frequency sigma under 0.75 %.

Only one edge of each output times the oscillator, the rising one, which ends a half-period. Both cells make that edge with the second-stage transistor switching on, rather than with its current source. In `comparator_h` this needs the pair's gates crossed (INP drives XM2 on the mirror output side) and a second inverter, Together with the smaller PMOS mirror and the 2.5 uA tail, this took the rising delay at tt from 61 ns to 35 ns after extraction. The falling edges only release the latch and have most of a half-period to settle. XM6 is kept small because its gate-drain capacitance is Miller-multiplied by the second stage's gain.

## Figures

The comparator bench (`blocks/rc_oscillator/benches/comparator.sp`) biases both cells from a 1 uA diode, finds each trip point with a DC sweep of the ramp around its threshold, and then ramps through each threshold at 1.5 V/us. That is not the oscillator's slope at any one corner. It lies between the slopes at tt and at slow_cold, the slowest corner. By hand the ramp's slope at either threshold is VDD / (3 R_T C_T), 1.78 V/us at tt and 1.32 V/us at slow_cold (R_T 360.0 kOhm and C_T 2.108 pF at wcs and -40 degC). The period study's driver levels and fitted time constant, which include the comparators' input gates on `ramp`, give 1.72 and 1.27 V/us (`signoff sim blocks/rc_oscillator/study/study.toml period --corner tt,ss,slow_cold --schematic --samples 0` at commit 4ea5738). The bench's ramp is therefore about 13 % slower than the oscillator's at tt and about 18 % faster than at slow_cold. The delays are from the ramp crossing the threshold to OUT crossing VDD/2, with 10 fF on OUT. The current is the mean over the 1.1 us transient.

The table gives the figures of the extracted layouts (parasitics "rc") from `signoff run signoff/rc_oscillator.toml` at the commit that added this table. The offsets are sigmas of mismatch samples at tt, and the other figures are the range over the seven corners of the specification. The 40-sample offsets are the rows' own. The 200-sample ones come from `signoff sim signoff/rc_oscillator.toml comparator --corner tt --samples 200`, once with the default seeds and once with `--seed 2`. The sigma of 40 samples is itself uncertain by about 22 %, and for `comparator_h` both draws of 200 read 13 to 22 % above it.

| Figure | comparator_h | comparator_l |
|---|---|---|
| Offset sigma at tt, 40 samples | 2.06 mV | 1.95 mV |
| Offset sigma at tt, 200 samples (two draws) | 2.33 and 2.52 mV | 2.19 and 2.10 mV |
| Rising delay, tt (corners) | 35.0 ns (33.3 to 36.7) | 46.0 ns (43.8 to 48.1) |
| Falling delay, tt (corners) | 49.6 ns (43.8 to 57.4) | 69.8 ns (63.0 to 78.5) |
| Supply current, tt (corners) | 4.63 uA (4.42 to 4.90) | 4.95 uA (4.71 to 5.26) |
| Layout area | 866 um2 | 1539 um2 |

## Parts of the offset

`make offset-parts` runs `blocks/rc_oscillator/study/offset_parts.sp` on the schematic netlists at tt. It finds each trip point to about 1 uV, steps the threshold of one device at a time by 1 mV to get that device's sensitivity, and multiplies it by the kit's threshold sigma for the device's area. The groups add as a root sum of squares.

| Group | comparator_h | comparator_l |
|---|---|---|
| Input pair | 2.24 mV | 1.45 mV |
| Mirror load | 1.01 mV | 1.78 mV |
| Tail, second stage and its source | 0.02 mV | 0.02 mV |
| All, thresholds only | 2.45 mV | 2.29 mV |
| Current factor, all devices | 0.12 mV | 0.14 mV |

The threshold sum agrees with the 200-sample runs of the extracted cells (2.33 and 2.52 mV, 2.19 and 2.10 mV) within their sampling error. The current-factor term is the kit's factuo sigma divided by the pair's gm/Id, and it moves neither total by more than 0.01 mV.

## Layout

Each cell is drawn by a Magic script (`blocks/rc_oscillator/layout/`) that reads every device's W, L and ng from the exported netlist and places each finger as its own device from the kit's generator. The input pair and the mirror load each sit in a row of their own, interleaved A B B A with a dummy at each end, and every row is inside a closed tap ring (p+ to VSS for NMOS, n+ in NWell to VDD for PMOS). Nets run on a Metal2 track each within a row and on Metal3 between rows. The rows, rings, tracks and labels come from the layout library (`docs/layout.md`).

