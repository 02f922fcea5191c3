# Review table

The first review of the plan, "nersize and its first block", raised eleven findings, DR-1 to DR-11, and each of them is fixed in the plan. This table tracks where each fix stands in the tree and what will show it, and a row is updated when the step that builds it lands. A row that is not built yet names its row in `signoff/pending`.

| ID | Finding | Shown by | State |
|---|---|---|---|
| DR-1 | Upper bounds used the sign of the lower-bound formula | `tests/wcd.test`: beta and s_w of a linear function for a lower and an upper bound, each once passing and once failing | Not built yet (`nersize:wcd`) |
| DR-2 | tcllib's LP solver has no phase one, so an infeasible start stops the sizing | `tests/size.test`: a start with a negative beta and a start with a broken aged rule, each reaching its known optimum through glpsol | Not built yet (`nersize:sizing`) |
| DR-3 | The rule bench read the margins at a fixed ramp voltage instead of at each comparator's trip point | `tests/check.test` (check-offset-steps): the margins of `comparator_h` move smoothly, with no flip, for delvto steps of -5, 0 and +5 mV on one input device | Shown for the fresh state. The trip bench servos each comparator at every corner, and the trip point moved by 5.05 mV a step while no margin moved by more than 4.2 mV. The aged state waits for the aging model (`nersize:rules:aged`) |
| DR-4 | A run folder had no IHP kit setup, and ngspice fell back to sky130A | `tests/pool.test` (pool-dr4): one deck through the pool with an empty HOME and PDK=sky130A in the environment still loads the IHP models | Shown. Every worker folder gets a `.spiceinit` written from the kit's own, and the children get PDK=ihp-sg13g2 |
| DR-5 | The 400-sample comparison mixed corners, signs and per-bound confidence | `make mc400` and its committed report, pinned to tt, 3.3 V and 27 degC, Bonferroni over the bounds, with the probe bound at two sample sigmas | Not built yet (`study:mc400`) |
| DR-6 | Rows were judged outside their own conditions, and the objective held stretch rows | `tests/problem.test` (points-frequency, points-supply-current): frequency plans the seven corners and supply_current plans five at 3.3 V, with no 3.6 V point. `tests/size.test`: a problem whose only failing row is a stretch row reports it and leaves the objective alone | Shown for the planning. The objective waits for the sizing (`nersize:sizing`) |
| DR-7 | The aged bench named devices that the extracted netlist does not contain | `tests/age.test`: `nersize age` on the output of `signoff extract`, and the aged row measured by `make signoff` on the extracted block | Not built yet (`nersize:aging`) |
| DR-8 | One worst-case distance run did not fit a working session | `make wcd`: `nersize wcd` on rc_oscillator reports the runs it used against the budget of 1,500 | Not built yet (`nersize:wcd`) |
| DR-9 | A sizing step, and so the area study, took days | `make size`: `nersize size` reports its runs per step against the budget of 300 | Not built yet (`nersize:sizing`) |
| DR-10 | The first steps of the order of work were far over three hours | The plan's order of work, and this step holding the two comparators alone | Shown. The order of work is split into three-hour steps, and the tree holds only the comparators with their bench, signoff rows and layout scripts |
| DR-11 | There was no locked list of open items, and duty may not catch the halved-input fault | The first signoff run of the halved-input fault, with the measured duty in the reason of its `rc_oscillator:faults` row | Locked list in place (`signoff/pending` is narrowed from the locked list of open items). On the schematic at tt, `make halved` gives 50.12 % duty against 49.50 % for the block, so the duty row will not catch the fault. The fault entry comes with the layout (`faults:halved_comparator_input`) |

## Later reviews

The second review added DR-12 to DR-14 and the third DR-15 to DR-19. DR-15 (for the netlist), DR-16, DR-17 and DR-19 are shown in the tree so far, and DR-18 in part.

| ID | Finding | Shown by | State |
|---|---|---|---|
| DR-12 | Worst-case points lay tens to hundreds of sigma out, where the oscillator cannot run | `tests/wcd.test`: a figure whose first beta is 40 is reported as extrapolated after one run at 6 sigma, and the `make mc400` report | Not built yet (`nersize:wcd`, `study:mc400`). The rule is in docs/nersize.md |
| DR-13 | The cycle mean of the stress understated the aging of switching devices by almost half | `tests/age.test`: the shift of a device at 50 % duty against the power law worked out in the test | Not built yet (`nersize:aging`). The rule is in docs/nersize.md |
| DR-14 | The repeated worst-case step converged to a wrong distance on a curved figure | `tests/wcd.test`: the quadratic closed form (3.00, then 2.44, exact 2.42) beside a linear one | Not built yet (`nersize:wcd`). The rule is in docs/nersize.md |
| DR-15 | A fault on a comparator sheet ran on a stale block netlist | `tests/build.test`: a comparator sheet or symbol newer than the block's netlist makes `make` rebuild `rc_oscillator.spice` | Shown for the netlist. The block's GDS does not exist yet, so its dependence on every cell's GDS comes with the block layout |
| DR-16 | A one-point check of the margin against a DC sweep would fail a correct tool | `tests/check.test` (check-lone-*): a lone device at nersize's terminal voltages gives the same margin within 5 mV, and its output-conductance knee lies within 25 % of vdss | Shown. For two input devices and a mirror device at tt the margins agreed to 0.1 mV, and the knees lay at 0.89 to 0.94 of vdss |
| DR-17 | Two work items were several times the three-hour budget | The order of work in the plan, and this step holding the block's hierarchy with the osc bench only | Shown. The sweep benches, the 200-sample spread and the crossings came as a step of their own |
| DR-18 | The two halved-input fault entries collided | The faults check of `signoff run`, with the entries `halved_input_rule` and `halved_comparator_input` | `halved_input_rule` is entered, with `command = "make rules"` and the matched-pair message in `says`. The duty entry comes with the layout (`faults:halved_comparator_input`) |
| DR-19 | Hashing model files into every cache key throttled the pool | `make bench-pool`: speedup and cached ratio | Shown for the cache. Digests are kept in one store by path, size and time, and cached reruns took 0.031 to 0.038 of the first. Three runs gave speedups of 0.74, 0.83 and 0.89 times the core count, so the first missed the goal of 0.8 (docs/nersize.md) |
| DR-34 | The inner node of the bias cell's stacked start-up pull-up made runs of the block stop on small changes | `make convergence` on the tree and on the tree with the stacked pull-up, `make startup` with and without XM8, and `make crossings` | Shown. The pull-up is one 0.3u/80u PMOS, every crossing finishes, and the convergence study's counts are in docs/rc_oscillator.md (Convergence) |
