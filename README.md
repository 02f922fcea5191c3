# nersize

nersize sizes analog blocks for lifetime robustness, following the method of the thesis "On the Sizing of Analog Integrated Circuits towards Lifetime Robustness". It is written in Tcl and drives ngspice in batch on netlists exported from xschem. The first block it proves itself on is `rc_oscillator`, a 3.3 V RC relaxation oscillator in IHP SG13G2 whose specification is `signoff/rc_oscillator.limits.toml`.

Today the two comparators of the oscillator are drawn, laid out and benched (see `docs/comparators.md`), the bias cell is laid out with its rppd resistor and MIM capacitor (see `docs/layout.md`), and the whole oscillator is drawn in xschem around them and meets its osc, supply and mismatch rows on the schematic at every corner (see `docs/rc_oscillator.md`). R_T holds four rhigh units against the temperature coefficient of its rppd units, so the temperature drift is 0.32 % at tt against the 3.0 % stretch row, and `make drift-share` shows how the drift and the frequency move with that share. nersize has its first command, `nersize check`, which judges the matched-pair and saturation-margin rules of the schematic at every corner, each comparator at its own trip point (see `docs/nersize.md`). The layout of the other cells and the other nersize commands come next, and every open item is listed in `signoff/pending`.

## Running it

On a fresh machine of the project's kind, from the root of a clone or of an exported copy (`git archive`), since nothing in the tests needs git:

```
make signoff    # set-up, netlists, layouts and the whole sign-off run
make test       # set-up, netlists and the project's own tests
```

`make test` ends with `make rules`, the sizing rules of the block (`nersize check`), and `make startup`, the bias cell's start-up cases. A few targets are studies, run by hand and not part of the tests or CI:

| Target | Runs |
|---|---|
| `make bench-pool` | the speedup of nersize's run pool |
| `make crossings` | the osc bench at 14 crossings of the process, passive, supply and temperature ranges and at two points at 0 degC |
| `make convergence` | `nersize check` on resized trees, the recorded stops and nudged osc runs, on the tree and on the tree with the old stacked start-up, and on two harsh trees with a mirror in triode (`HARSH=1` runs those alone) |
| `make period` | loop delays and ramp turning points at tt, for the hand check of the period |
| `make timing-dc` | R_T, the divider and its tap ratios at DC at tt, and R_T by hand from the kit's figures |
| `make drift-share` | the temperature drift at tt, ss and ff and the frequency at the seven corners, for 0, 2, 3, 4 and 5 rhigh units in R_T |
| `make halved` | the osc bench at tt on a copy with one input device of `comparator_h` at half width |
| `make offset-parts` | each matched group's part of the two comparators' offsets at tt |
| `make layout-mutants` | the layout library's tests on copies holding each survivor of its mutant draw |
| `make bias-layout` | the bias cell's extracted resistor and VBN wiring capacitance against hand values |
| `make timing-layout` | the timing cell's extracted R_T, rhigh share, divider, taps and tap wiring capacitances against hand values |
| `make timing-splice` | the osc bench at tt on the block's schematic, as it is and with the extracted timing cell in place |
| `make pictures` | the pictures of the laid-out cells in `docs/pictures/` |

Each command installs the Debian packages it needs (`tools/setup`, as root) and builds what it uses into `build/`. The EDA tools (xschem, Magic, Netgen, ngspice, KLayout) and the IHP SG13G2 kit under `PDK_ROOT`, which the machine sets, come with the machine image. The Makefile always uses `PDK=ihp-sg13g2`, whatever the shell sets, and refuses any other kit. No file in HOME is read.

## Sign-off

The project needs the `signoff` command (`signoff help`). It runs the kit's DRC deck, Magic extraction, Netgen LVS, the benches on the extracted netlists at every corner of the specification, and the project's planted faults. A design is signed off only when the last line of `signoff run signoff/rc_oscillator.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, so the design is not signed off yet. `.ci/run` runs the tests and the whole sign-off and prints the pending list.

## Repository

| Folder | Contents |
|---|---|
| `blocks/rc_oscillator/` | schematics and symbols (xschem), layout scripts (Magic Tcl), benches (ngspice), studies in `study/` |
| `nersize/` | the sizing tool |
| `layout/` | the layout library that every cell's Magic script loads as a Tcl package (see `docs/layout.md`) |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `tests/` | tcltest cases (`*.test`, run by `all.tcl`), the project's own inputs in `tests/cases/` (the second review's scripts in `tests/cases/plan_review/`) and the planted fault patches in `tests/faults/` |
| `docs/`, `doc/` | design notes, and the design review findings in `doc/design_review.rst` |
