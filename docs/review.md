# Review table

The first review of the plan, "nersize and its first block", raised eleven findings, DR-1 to DR-11, and each of them is fixed in the plan. This table tracks where each fix stands in the tree and what will show it, and a row is updated when the step that builds it lands.

| ID | Finding | Shown by | State |
|---|---|---|---|
| DR-1 | Upper bounds used the sign of the lower-bound formula | `tests/wcd.test`: beta and s_w of a linear function for a lower and an upper bound, each once passing and once failing | Not built yet (step 8) |
| DR-2 | tcllib's LP solver has no phase one, so an infeasible start stops the sizing | `tests/size.test`: a start with a negative beta and a start with a broken aged rule, each reaching its known optimum through glpsol | Not built yet (step 10) |
| DR-3 | The rule bench read the margins at a fixed ramp voltage instead of at each comparator's trip point | `tests/rules.test`: the margins of one comparator move smoothly, with no flip, for delvto steps of -5, 0 and +5 mV on one input device | Not built yet (step 6) |
| DR-4 | A run folder had no IHP kit setup, and ngspice fell back to sky130A | `tests/pool.test`: one deck through the pool with an empty HOME and PDK=sky130A in the environment still loads the IHP models | Not built yet (step 6) |
| DR-5 | The 400-sample comparison mixed corners, signs and per-bound confidence | `make mc400` and its committed report, pinned to tt, 3.3 V and 27 degC, Bonferroni over the bounds, with the probe bound at two sample sigmas | Not built yet (step 9) |
| DR-6 | Rows were judged outside their own conditions, and the objective held stretch rows | `tests/limits.test`: a row held at five corners at 3.3 V plans no 3.6 V run. `tests/size.test`: a problem whose only failing row is a stretch row reports it and leaves the objective alone | Not built yet (steps 6 and 10) |
| DR-7 | The aged bench named devices that the extracted netlist does not contain | `tests/age.test`: `nersize age` on the output of `signoff extract`, and the aged row measured by `make signoff` on the extracted block | Not built yet (step 7) |
| DR-8 | One worst-case distance run did not fit a working session | `make wcd`: `nersize wcd` on rc_oscillator reports the runs it used against the budget of 1,500 | Not built yet (step 8) |
| DR-9 | A sizing step, and so the area study, took days | `make size`: `nersize size` reports its runs per step against the budget of 300 | Not built yet (step 10) |
| DR-10 | The first steps of the order of work were far over three hours | The plan's order of work, and this step holding the two comparators alone | Shown. The order of work is split into three-hour steps, and the tree holds only the comparators with their bench, signoff rows and layout scripts |
| DR-11 | There was no locked list of open items, and duty may not catch the halved-input fault | The first signoff run of the halved-input fault, with the measured duty in the reason of its `rc_oscillator:faults` row | Locked list in place (`signoff/pending` is narrowed from the locked list of open items). The fault is not built yet (step 5) |
