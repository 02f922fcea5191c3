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

The pair area sets the offset. With the kit's 7 mV um for hv_nmos and 4.5 mV um for hv_pmos, a 20 um2 device gives 1.6 mV (NMOS) or 1.0 mV (PMOS) of threshold sigma. The input devices run at about 1.2 uA each in weak inversion (gm/Id near 20 per volt), so the mirror loads add less than the pair. The NMOS mirror of `comparator_l` is kept at 40 um2 because a 12 um2 one took its offset sigma to between 3.5 and 4.1 mV in two 40-sample runs. The target is 4 mV per comparator, so that the two thresholds together leave the frequency sigma under 0.75 %.

Only one edge of each output times the oscillator, the rising one, which ends a half-period. Both cells make that edge with the second-stage transistor switching on, rather than with its current source. In `comparator_h` this needs the pair's gates crossed (INP drives XM2 on the mirror output side) and a second inverter, Together with the smaller PMOS mirror and the 2.5 uA tail, this took the rising delay at tt from 61 ns to 35 ns after extraction. The falling edges only release the latch and have most of a half-period to settle. XM6 is kept small because its gate-drain capacitance is Miller-multiplied by the second stage's gain.

## Figures

The comparator bench (`blocks/rc_oscillator/benches/comparator.sp`) biases both cells from a 1 uA diode, finds each trip point with a DC sweep of the ramp around its threshold, and then ramps through each threshold at 1.5 V/us, the ramp slope near the thresholds in the oscillator. The delays are from the ramp crossing the threshold to OUT crossing VDD/2, with 10 fF on OUT. The current is the mean over the 1.1 us transient.

The table gives the figures of the extracted layouts (parasitics "rc") from `signoff run signoff/rc_oscillator.toml` at the commit that added this table. The offsets are sigmas of 40 mismatch samples at tt, and the other figures are the range over the seven corners of the specification.

| Figure | comparator_h | comparator_l |
|---|---|---|
| Offset sigma at tt | 2.06 mV | 1.95 mV |
| Rising delay, tt (corners) | 35.0 ns (33.3 to 36.7) | 46.0 ns (43.8 to 48.1) |
| Falling delay, tt (corners) | 49.6 ns (43.8 to 57.4) | 69.8 ns (63.0 to 78.5) |
| Supply current, tt (corners) | 4.63 uA (4.42 to 4.90) | 4.95 uA (4.71 to 5.26) |
| Layout area | 866 um2 | 1539 um2 |

## Layout

Each cell is drawn by a Magic script (`blocks/rc_oscillator/layout/`) that reads every device's W, L and ng from the exported netlist and places each finger as its own device from the kit's generator. The input pair and the mirror load each sit in a row of their own, interleaved A B B A with a dummy at each end, and every row is inside a closed tap ring (p+ to VSS for NMOS, n+ in NWell to VDD for PMOS). Nets run on a Metal2 track each within a row and on Metal3 between rows.

