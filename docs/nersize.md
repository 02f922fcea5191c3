# nersize

nersize reads a problem file, runs ngspice decks in a pool of workers and writes a report. Its first command, `nersize check`, judges the sizing rules of a block's schematic at every corner of the block's limits file. The geometric rule asks that the devices of each matched group have equal W, L, ng and m. The electrical rule asks that every device listed under `saturate` has V_DS at least 100 mV above PSP's own `vdss`, as magnitudes for PMOS. Only the fresh state is judged so far. The aged state, the worst-case distance and the sizing come later, and the rules they must follow beyond the plan, "nersize and its first block", are given at the end of this page.

## Writing a problem file

The problem file is Tcl, but it runs in a safe interpreter that offers only the seven problem commands, so `set`, `exec`, `source` and every `::tcl::` command are errors. Each error names the file and the line of the command. Paths are taken from the folder nersize starts in, which is the repository root. Devices are named by their instance path below the block's top subcircuit, as in `xcmp_h.xm1`. This is an excerpt of `blocks/rc_oscillator/problem.tcl`:

```tcl
netlist build/netlist/rc_oscillator.spice
limits  signoff/rc_oscillator.limits.toml
bench   trip blocks/rc_oscillator/benches/trip.sp

match cmp_h_pair {xcmp_h.xm1 xcmp_h.xm2}
saturate cmp_h_input   -trip xcmp_h {xcmp_h.xm1 xcmp_h.xm2}
saturate cmp_h_load    -trip xcmp_h -output high {xcmp_h.xm7}
```

| Command | Arguments | Meaning |
|---|---|---|
| `netlist` | PATH | The exported netlist. The subcircuit that no other one instantiates is the block. |
| `limits` | PATH | The specification's limits file. Corners, bounds, statistics and stretch flags are read only from here. |
| `bench` | NAME PATH | A bench deck. `check` needs the bench named `trip`. |
| `match` | NAME {DEVICE ...} | A matched group of two or more devices of one kind (transistors, rppd units or cap_cmim). |
| `saturate` | NAME -trip INSTANCE ?-output high? {DEVICE ...} | Transistors held to the saturation margin at the trip point of the comparator INSTANCE, or with its output driven high. |
| `design` | NAME -devices {DEVICE ...} -min V -max V -grid V | A design parameter for the sizing. It is read and checked, but no command uses it yet. |
| `aging` | PATH | The aging assumptions. The file must exist, and no command uses it yet. |

A device that the netlist does not hold, a matched group that mixes device kinds, a `saturate` group that names a resistor, and a `-trip` that names a device rather than a comparator instance are all errors. A group name is used once, whether for `match` or for `saturate`. The limits file is converted by Python's tomllib and read with tcllib's json package. A limits file, netlist or bench that names a kit other than ihp-sg13g2 is refused.

In the block's file, every input pair, mirror and tail of the two comparators is listed under `saturate` at its own comparator's trip point, and each comparator's second-stage current source (XM7) is judged with that comparator's output high, because that is the state in which it carries the stage's current. The bias cell does not see the ramp, so its devices are judged at the trip point of `comparator_h`. The matched groups are the input pairs and mirrors, the bias mirror and resistor, the latch halves, the rppd units and the rhigh units of R_T, the units of the divider, and the divider's three capacitors.

## Running the check

`make rules` runs `tclsh nersize/nersize check blocks/rc_oscillator/problem.tcl`, and `make test` runs it after the tcltest cases, so CI does too. The command prints the planned number of runs and then each run as it completes. It also prints the least margin of every device with its corner, and it writes `build/nersize/check/report.md` and `report.csv` (`-report FOLDER` puts them elsewhere). A failed rule fails the command unless `signoff/pending` lists the item as `nersize:rules:ITEM`, where ITEM is the device (for the margin) or the group (for a matched group). A listed item that passes is an error too, so that its row gets removed. `-pending FILE` names another list.

A run that stops (an ngspice error, the transient-op fallback or a missing figure) or whose trip is unresolved is undecided. It gives no margin, and the rules of its devices are undecided at that comparator and corner. The report is written all the same, with every undecided run listed with its comparator, output state, corner and reason, and every other run is judged as usual. A device that fails at a decided corner fails whatever its undecided corners would give. The command exits 1 when a rule fails or a run is undecided, and its last line always reads "check: N rules failed, M runs undecided of R", so that a script can read both counts.

Matched groups are judged from the netlist alone, before any run starts, so a group that differs is printed even if a simulation then fails.

## The trip-point bench

An oscillator has no operating point, so the rules are judged in a DC bench that breaks the loop at `ramp`. nersize writes one deck for each comparator, output state and corner. Each deck has the corner's model sections, temperature and supply, then the block's netlist, and then the body of the top subcircuit placed at the top level, so that `ramp` can be driven from outside. It then sets the control variables `trip_output` (the net on the comparator's OUT port) and `trip_drive`, saves every node with the `vdss` and `vds` of each judged device, and applies any `delvto` shifts with `alter`. The bench (`blocks/rc_oscillator/benches/trip.sp`) follows, and nersize's readout comes last.

The bench first solves the block with the ramp at 0 V and at VDD, and stops with an error unless the output lies on opposite sides of mid-rail there. It then sweeps the ramp with `dc`, starting from the end where the output is high. The first sweep has 1000 steps over the whole range, and every later one has 2000 steps. Each later sweep starts from a fresh op at the last point of the sweep before whose output lies within 5 % of the supply from the high rail, and it runs 1 % past that sweep's first point below mid-rail (the control variable `trip_extra`, 0.01 by default). The search stops once the output steps by no more than 0.002 of the supply across a bracket after the first sweep. The two points of the last bracket are the trip point's ends a (output above mid-rail) and b (below). A fixed ramp voltage would not do, because a few millivolts of offset rail the first stage and flip its margins. We use dc sweeps rather than separate `op` runs because each point of a sweep starts from the one before. The search thus follows one branch from a point where the output is high and the latch is held, and it never solves afresh near mid-rail, where a fresh op can miss the latch's state and need the transient op.

The fresh op at a sweep's start is only as good as ngspice's tolerance, so the next sweep can follow a curve that crosses a few microvolts away from the one before. A path of fine steps can also cross later than a coarse one, because each step starts from the last solution and keeps its small error. On `comparator_h` with its mirror pushed into triode (the harsh tree of the convergence study in `docs/rc_oscillator.md`), a 2000-step sweep from one fresh op at ff crossed 10 uV later than a sweep of 1.27 uV steps from the same op, while the 1 % extra covered only 0.7 uV (scratch copies of the ff trip deck, run while this search was built). Two cases are handled.

- A sweep that finds no point below mid-rail is run again from its start with twice its span, but never past the far end of the last sweep that crossed (and, if it already reached that, to the end of the range). On the harsh tree at ff this takes five sweeps with one miss and ends at 0.501 and 0.499 of the supply. Repeating the missed sweep straight to the far end of the sweep before, with its coarse steps, crossed early again, so the next sweep missed from the same start and the search ran in a loop until the cap (a scratch run of the same deck).
- A sweep that starts below mid-rail is run again from 1, 10 and then 100 of its own spans further back, toward the high side, and a fourth low start ends the search. A sweep narrows the bracket about a thousandfold, so a start set too far back costs about one more sweep.

Every sweep counts against the cap of ten, whether it crossed, missed or started low, so the cap stays a count of ngspice sweeps. A normal search takes three or four, and one miss adds two (the miss and its wider repeat). The search also ends where the next sweep would span less than 2e-12 of the supply, because a double holds the ramp voltage to about 2e-16 of itself, so 2000 steps of a narrower sweep fall between representable voltages. One such sweep on a nine-inverter chain had not ended after 28 minutes. Positions are read from the swept source (`v(fine)`) rather than from `v(ramp)`, which strayed from it by about 1e-12 V on that chain. `trip_sweep_cap`, `trip_back_cap` and `trip_floor` set the two caps and the floor for tests, and each sweep's start and span are echoed into the run's output.

A search counts only if it is a DC solution throughout. A run whose output contains ngspice's "Transient op started" stops, and nersize gives no margin from it. Both ends of a trip run's last bracket must lie within 0.45 to 0.55 of the supply and within 0.02 of each other. Any other ending is an unresolved trip, reported with the last bracket's ramp voltages and levels and the number of sweeps. With the output high, the ramp is moved 20 mV past end a, further toward the start of the search, and solved afresh, and the output must then reach at least 0.9 of the supply. Neither the band nor the step applies to those runs, so an output-high run whose search ended unresolved takes its point from the last bracket and is judged by the 0.9 check alone.

`tests/trip.test` holds these judgements just inside and just past each edge, and runs the bench on stand-in circuits. Three hv inverters in a row end within the band in three sweeps, and with `trip_extra` at -0.5 they miss and the wider repeat finds the crossing. Five inverters resolve in four sweeps. With the floor set just above the span of their third sweep, the search of three inverters ends after two sweeps, and just below it runs all three. Nine and fifteen inverters switch within a few picovolts of ramp, so their search reaches the floor after four sweeps and ends unresolved with a bracket from 1.000 to 0.000 of the supply. A CMOS Schmitt trigger is bistable near its threshold, so every fresh op in its window lands low. It steps back three times and ends unresolved after five sweeps.

The readout takes each device's four node voltages and PSP's `vdss` and `vds` at both ends a and b (at the single point for an output-high run). The margin at a corner is the lesser of the two ends. It is V_DS from the node voltages minus abs(vdss). A V_DS that differs from the model's own by more than 1 mV is an error, because it means that a node was mapped wrongly.

## Runs and the cache

Every run has a deck of its own in a worker folder `build/nersize/JOB/wN/`, and `NERSIZE_JOBS` workers (default: the number of cores) run as `open |ngspice -b` pipes on Tcl's event loop. Each worker folder holds a `.spiceinit` that nersize writes from the kit's own, with `set num_threads=1`, the model search path and the kit's OSDI lines, with PDK_ROOT written out. The children get PDK=ihp-sg13g2 and the worker folder as HOME, whatever the caller's environment holds. A run's figures are its `name = number` lines. A run that exits non-zero, prints a line with the word "error", misses a figure or prints a figure that is not a number is an error that names its deck and output.

A run's output is cached in `build/nersize/cache/` under a key made from the full deck text and the digests of every file the deck reads through `.lib` and `.include` (followed into the kit's files, all sections included) plus the OSDI files. The netlist is written into the deck, so any change to the block changes the key. tcllib's sha256 is pure Tcl here and takes about 1.8 s for one 0.8 MB OSDI file, so each model file is digested once, and the digest is kept in `build/nersize/digests` by path, size and time.

`make bench-pool` runs 16 decks of about 1.4 s each (a DC map of one hv NMOS) with one worker, with the default number of workers, and again from the cache. The digests are made before the clock starts. Three runs of `tclsh tools/bench_pool.tcl`, the command behind the target, on the code of commit bb31e71 on this 8-core machine gave:

| Run | One worker | 8 workers | Cached | Speedup | Speedup / cores | Cached / first |
|---|---|---|---|---|---|---|
| 1 | 21.72 s | 3.67 s | 0.11 s | 5.92 | 0.74 | 0.031 |
| 2 | 21.96 s | 3.31 s | 0.12 s | 6.64 | 0.83 | 0.037 |
| 3 | 22.28 s | 3.12 s | 0.12 s | 7.15 | 0.89 | 0.038 |

The goal is a speedup of at least 0.8 times the core count and a cached rerun under a twentieth of the first. The cached rerun met it in all three runs and the speedup in two of them. An earlier run of the same decks through `xargs -P 8` from the shell gave a speedup of 7.6. We did not find why the first run fell short.

## An example report

This excerpt of `build/nersize/check/report.md` is from `make rules` in the clean-clone CI run of commit ae2715d, with margins in mV. It shows the rows of `comparator_h` and the least margin of the block, that of the NMOS mirror of `comparator_l` at fast_hot. In that run every one of the 18 devices passed, every one of the 13 matched groups was equal, and no run was undecided. The margins are those of commit 6f422cc to the millivolt.

| Device | Group | Judged at | tt | ss | ff | sf | fs | slow_cold | fast_hot | Worst corner | Least | Result |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|---:|---|
| xcmp_h.xm1 | cmp_h_input | xcmp_h trip | 1112 | 1111 | 1108 | 1160 | 1062 | 985 | 1224 | slow_cold | 985 | pass |
| xcmp_h.xm2 | cmp_h_input | xcmp_h trip | 1154 | 1143 | 1161 | 1207 | 1100 | 1017 | 1277 | slow_cold | 1017 | pass |
| xcmp_h.xm3 | cmp_h_sources | xcmp_h trip | 643 | 688 | 599 | 617 | 669 | 763 | 482 | fast_hot | 482 | pass |
| xcmp_h.xm4 | cmp_h_sources | xcmp_h trip | 601 | 657 | 546 | 570 | 631 | 731 | 429 | fast_hot | 429 | pass |
| xcmp_h.xm5 | cmp_h_sources | xcmp_h trip | 1056 | 1023 | 1090 | 1032 | 1082 | 860 | 1241 | slow_cold | 860 | pass |
| xcmp_h.xm7 | cmp_h_load | xcmp_h output high | 3092 | 3098 | 3085 | 3091 | 3094 | 2829 | 3323 | slow_cold | 2829 | pass |
| xcmp_l.xm3 | cmp_l_sources | xcmp_l trip | 509 | 549 | 468 | 532 | 485 | 617 | 360 | fast_hot | 360 | pass |

The trip points follow, each with the output level at ends a and b of the last bracket as a fraction of the supply and the number of sweeps. Every search ended within 0.498 to 0.502 of the supply, and none missed or stepped back. The searches of `comparator_h` took four sweeps and those of `comparator_l` three, at every corner.

| Comparator | tt | ss | ff | sf | fs | slow_cold | fast_hot |
|---|---:|---:|---:|---:|---:|---:|---:|
| xcmp_h | 2.1998 (0.500, 0.499) 4 | 2.1999 (0.501, 0.499) 4 | 2.1997 (0.501, 0.499) 4 | 2.1998 (0.501, 0.499) 4 | 2.1998 (0.500, 0.499) 4 | 1.9998 (0.500, 0.498) 4 | 2.3997 (0.502, 0.500) 4 |
| xcmp_l | 1.0999 (0.501, 0.499) 3 | 1.0999 (0.501, 0.499) 3 | 1.1000 (0.501, 0.499) 3 | 1.0999 (0.502, 0.500) 3 | 1.1000 (0.501, 0.499) 3 | 1.0000 (0.500, 0.498) 3 | 1.1999 (0.500, 0.499) 3 |

With the ramp 20 mV past each trip point, every output read 1.000 of the supply.

In a copy of the tree with the `halved_input_rule` patch applied (`make rules` in a scratch copy of 6f422cc's files), nersize prints "match cmp_h_pair: w differs (xcmp_h.xm1 10u, xcmp_h.xm2 5u)" before any run, and the rule fails on that group alone. All 28 runs of the copy end within 0.4983 to 0.5016 of the supply, and every device still passes. The trip point of `comparator_h` moves from 2.1998 V to 2.2396 V at tt, an offset of 40 mV from the halved device. With the bisection of commit 4ea5738 the same copy also ran all 28 decks, but `comparator_l` ended at 0.06 of the supply at sf and at 0.53 at slow_cold, and six of its runs went through the transient op.

## Checks of the check

The tests hold the rule and the report against separate measures.

- `check-offset-steps` shifts delvto of `xcmp_h.xm1` by -5, 0 and +5 mV. The trip point moves by 5.05 mV for each step, opposite to the shift, and each of the five margins of the first stage moves by at most 4.2 mV a step, in a straight line (a scratch run of the test's calls at 6f422cc).
- `check-lone-nmos`, `check-lone-pmos` and `check-lone-mirror` take the terminal voltages that nersize reports for `xcmp_h.xm2`, `xcmp_l.xm1` and `xcmp_h.xm4` at tt. They bias a lone device of the same size at those voltages in a deck written separately (`tests/lone.tcl`). The lone margins agreed with nersize's to 0.01 mV. The lone device's output-conductance knee, where g_ds falls to 5 % of its value at V_DS = 0, lay at 0.88, 0.92 and 0.94 of vdss (a scratch run of the test's calls at 6f422cc). The test allows 5 mV and 25 %.
- The tail margins also agree with the hand probe of the comparators at slow_cold in docs/comparators.md. That probe read 0.84 V for `comparator_h` and 0.62 V for `comparator_l` in a cell bench, and nersize reads 0.860 V and 0.651 V in the whole block.

## Rules for the commands still to come

### Aging (`nersize age`)

The threshold shift of a device follows the stated power law in |V_GS|, temperature and time, with t^n and n = 1/6. For a switching device the stress factor is

    (cycle mean of (|V_GS| / 1 V)^(gamma/n))^n

over one steady cycle, which equals (|V_GS| / 1 V)^gamma for a device with a DC bias. The cycle mean of (|V_GS| / 1 V)^gamma would give 0.50 of the DC shift for a device stressed half of each cycle, where the law gives 0.5^(1/6) = 0.89. The hand check of one device's shift is made on a device with 50 % duty, because a DC-biased device gives the same number under both forms.

### Worst-case distance (`nersize wcd`)

The first pass linearises the figure at the worst corner and gives beta and s_w as in the plan. On every repeat at s_w the nominal figure f_0 in both beta formulas is replaced by f(s_w) - g.s_w, the linear model at s_w taken back to the nominal point. A distance that has not come within 0.05 sigma_f of its bound after three passes is reported as an error, never as a beta. The closed-form tests hold a quadratic figure (f = 10 - s - 0.1 s^2, lower bound 7, distance 2.42) beside the linear one.

Where the first linear beta exceeds 6, the figure is simulated at 6 sigma along the gradient instead of at s_w, because s_w can lie where the oscillator does not run (start-up against its 10 us bound gives a linear beta near 530). If the bound holds at 6 sigma, the linear beta is reported and marked as extrapolated. Otherwise the iteration goes on from that point.

### 400-sample comparison (`make mc400`)

A bound whose linear beta exceeds 6 is compared as extrapolated. Its beta is held against the sample formula, (f_0 - f_L) / sigma or (f_U - f_0) / sigma, rather than against a distance iterated far out, since the 0.7 MHz frequency bound lies near 40 sample sigmas from the mean.
