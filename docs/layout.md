# Layout library

Every cell of a block is drawn by its own Magic Tcl script, and the scripts share one library in `layout/`. The library reads each transistor's W, L, ng, m and nets from the netlist that xschem exports, so the schematic stays the one source of sizes. It draws each finger as its own instance of the kit's generator, lines the fingers up in rows, puts each row inside a closed tap ring and joins the nets with Metal1 stubs, a Metal2 track per net within a row and a Metal3 spine for a net that runs between rows.

The library is the Tcl package `layout` 0.1. It reads netlists through nersize's own reader, which nersize's package index offers on its own as `nersize::netlist` so that Magic does not load the rest of nersize. The Makefile names both folders in `TCLLIBPATH` when it starts Magic, and every file of either package is a prerequisite of every GDS, so a change to the library remakes all cells.

## Pieces

Most of the library is plain Tcl that plans positions. Eleven procedures call Magic's commands themselves. Five are general (`open_cell`, `write_gds`, `paint_rect`, `net_label` and `layer_bbox`), two handle the transistors (`finger_shapes` and `place_finger`) and four the passives (`resistor_shapes`, `place_resistor`, `capacitor_shapes` and `place_capacitor`). Every other procedure that draws, such as `tap_ring`, `route_row`, `draw_chain` or `capacitor_array`, goes through them. Note that the planning procedures (`plan_row`, `resistor_chain` and those that find a row's terminals) also read device geometry from `finger_shapes` or `resistor_shapes`, so the first request for a size runs the kit's generator in Magic, and later ones come from a cache.

| Procedure | Draws or returns | From |
|---|---|---|
| `start` | opens the cell and returns its transistors | cell name, exported netlist |
| `plain_row` | a row of every finger of the listed devices, in the order given | devices, row name, kind, rail |
| `matched_row` | two devices interleaved A B B A, with a dummy at each end on the rail | devices, the two names |
| `plan_row` | finger positions (gate tops level, 0.5 um apart) and a Metal2 track for each net, drains and sources below, gates above, 0.66 um pitch | a row |
| `stack_rows` | rows stacked bottom up, one ring each, sharing a ring side within a kind and 2 um apart between NMOS and PMOS | planned rows |
| `plan_spines`, `draw_spines` | a Metal3 spine for each net with tracks in two or more rows, at the mean x of its taps and at least 0.7 um apart, with a via on each track | stacked rows |
| `route_row` | Metal1 stubs (rail stubs run into the ring, others stop on their track with a via) and the Metal2 tracks | a stacked row, the spines |
| `tap_ring` | a closed ring of 0.4 um tap diffusion with Metal1 and contacts, in NWell (0.62 um enclosure) for an n+ ring | ring centre lines, tap kind |
| `label_nets`, `rail_label` | a label at the middle of a net's spine on Metal3, else on its first track on Metal2, and the rails on each ring kind's west side | nets, ports |
| `centroid_row` | one device's fingers between two equal halves of another's, with a dummy at each end | devices, centre and outer names |
| `draw_stack` | rows planned, stacked, routed and ringed, either centred on one ring width or with every ring's west side at x = 0 and its own width | rows, ring taps, alignment |
| `draw_cell` | a centred stack with the comparator's pins labelled | rows, ring taps, internal nets |
| `edge_strap` | a 1 um rail strap along a ring side, growing outwards, with its port label | net, layer, span, side |
| `resistor_chain` | resistors in series as a serpentine of lying units stacked bottom up, a dummy on the rail at each end, joins alternating west and east | devices in chain order, kind, rail, side of the first free end |
| `draw_chain` | every unit of a chain through the kit's generator, turned to lie west to east, with Metal1 joins between neighbouring heads of one net | a chain, its lower left |
| `place_capacitor`, `capacitor_array` | one cap_cmim, or equal units in columns and rows with the top plates 1.64 um apart and strapped on TopMetal1 and the bottom plates filled into one Metal5 plate | size, position, counts |
| `write_gds` | the GDS under the cell's name, with its size printed, and the resistor layers that Magic leaves out | cell name |
| `interleaved_stack`, `draw_interleaved` | several chains of one resistor kind in one stack, placed in the order of a letter pattern with a dummy at each end, joins alternating sides along each chain, neighbours in the stack joined on Metal1 and the others on Metal2 tracks beside the heads | devices in chain order per letter, pattern, kind, rail |
| `series_chain` | the resistors in series from one net to another, in order | devices, two nets |
| `via_stack` | vias from one metal up to another at a point, with a pad on each metal | metals, point |

The kinds of resistor that the library draws are listed in one table in `passives.tcl`, which names each kind's generator, the Magic layer of its body (`pres` for rppd, `xres` for rhigh) and the kind under which `marks.py` finds its layers. It holds rppd and rhigh, and a script draws either kind with the same calls, for example `layout::resistor_chain rt rhigh VSS $devices {XR1 XR2} west` and then `layout::draw_chain`.

A port that has no metal to carry its label stops the script, while an internal net without metal only loses its label with a warning. Each finger size is made once with the kit's generator (poly contact on top only, no guard ring), and its active, gate, poly-contact and source and drain contact boxes are read back from the generated cell.

## A cell's script

The script of `comparator_h` is the whole of the cell. It lists the rows from the bottom up, names the tap kind of each ring and the internal nets that get labels, and writes the GDS.

```tcl
package require layout

set devices [layout::start $env(CELL) $env(NETLIST)]

# rows, bottom up
set rows [list \
    [layout::plain_row sink nmos VSS $devices {XM5 XM7 XM9 XM11}] \
    [layout::matched_row pair nmos VSS $devices XM1 XM2] \
    [layout::matched_row mirror pmos VDD $devices XM3 XM4] \
    [layout::plain_row output pmos VDD $devices {XM6 XM8 XM10}]]

# guard rings, one for each row
set drawn [layout::draw_cell $rows {
    sink ptap
    pair ptap
    mirror ntap
    output ntap
} {n1 x y yb tail}]

layout::write_gds $env(CELL)
quit -noprompt
```

`make layout` runs it in `build/layout/` as

```sh
TCLLIBPATH="$PWD/layout $PWD/nersize" NETLIST=../netlist/comparator_h.spice CELL=comparator_h \
  magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
  ../../blocks/rc_oscillator/layout/comparator_h.tcl
```

with `$PWD` the project's root in `TCLLIBPATH`. `draw_cell` returns the stacked rows, the spines and the ring boxes, which is how the planted fault `shorted_comparator_output` finds OUT's label spot and the bottom of the sink ring.

## Resistors and capacitors

Each resistor of the schematic is one unit of the kit's generator (`sg13g2::rppd` or `sg13g2::rhigh`, both with `bar 0`, `guard 0` and `vias 0`), so the drawn length is the schematic's l and no bend enters the extracted size. The generator draws a unit upright, and the library turns it clockwise so that it lies west to east, with its Metal1 heads at the two ends. A chain stacks the units at the unit width plus 0.48 um, joins the heads of neighbouring units that carry the same net on Metal1 and puts a dummy on the rail below the first unit and above the last. The script ties the dummies' heads to the tap ring around the resistor.

The rhigh generator draws the same unit as rppd with its body on `xres` instead of `pres` (w=0.5u l=2.05u gives a strip of 2.91 by 0.5 um). Magic writes both kinds without EXTBlock (111/0) and rhigh also without nSD (7/0). Its own GDS reader only sees a resistor where EXTBlock lies, and takes it for rhigh where nSD lies as well, so the library keeps every strip it places. `write_gds` lists them in `CELL.marks` and runs `layout/marks.py` in KLayout, which grows each strip into these layers and closes the gaps between strips of a layer:

| Kind | Layer | Enclosure of the strip | Gaps closed | Rules |
|---|---|---|---|---|
| rppd | EXTBlock | 0.18 um | up to 0.31 um | Rppd.d, EXTB.b |
| rhigh | EXTBlock | 0.18 um | up to 0.31 um | Rhi.e, EXTB.b |
| rhigh | nSD | 0.18 um | up to 0.37 um | Rhi.b, Rhi.c |

nSD must be identical to pSD over an rhigh (Rhi.b). Magic writes pSD 0.18 um around the whole poly strip and fills pSD gaps of up to 0.37 um, so nSD is drawn the same way. A cell with no resistor writes no marks file.

An rhigh strip must therefore keep its marks 0.38 um from any other pSD. Between an rhigh chain and an rppd chain that means 0.74 um from strip to strip, because closer than that Magic merges the two pSD areas and nSD no longer matches pSD. The kit's maximal deck (`sg13g2_maximal.drc`) misses this, since its Rhi.b check only looks for nSD outside pSD, but it does flag strips closer than 0.68 um, where the two kinds share one EXTBlock (Rhi.d, Rppd.c). Both limits come from a scratch cell of four rhigh and two rppd units drawn through the library on the tree of 8942071 with rhigh added, with the gap between the chains stepped. The main deck (`ihp-sg13g2.drc`) checks none of the resistor rules.

A cap_cmim is placed at its centre and reports its two plates, with the Metal5 bottom plate and the TopMetal1 top plate that sits on its Vmim contacts. An array keeps TopMetal1's 1.64 um spacing between top plates and bridges each gap with a strap of that width, while its bottom plates are filled into one Metal5 plate. A MIM gets no `guard 1`, which would make it a cap_rfcmim. The kit's Magic generator draws no cap_cmim side over 30 um (it clips a larger one and only warns), so `capacitor_shapes` refuses one, and a larger capacitor is drawn as equal units in parallel.

## The bias cell

![The bias cell](pictures/bias.png)

The bias cell is the beta multiplier of `docs/rc_oscillator.md`, drawn by `blocks/rc_oscillator/layout/bias.tcl`. Its GDS spans 88.55 by 33.28 um, and signoff gives its area as 2946.9 um2, which is that box, and its wiring capacitance as 144.5 fF (the clean-clone CI run of f53c685). `write_gds` prints a smaller box, 88.28 by 33.28 um, because Magic's box ends on the east at the diffusion of the resistor's ring, and Magic's GDS output then grows the thick gate oxide 0.27 um past it (and pSD 0.03 um). Both boxes start on the west at the NWell and span the VSS and VDD straps from south to north. These sizes are from `make layout` at 18a83c3, with the GDS's layers read in KLayout.

The resistor's serpentine fills the south of the cell inside its own p+ ring. It holds R1 to R5 (0.5u/84u each) from VSS at the east end of the lowest unit up to s at the west end of the highest, with a dummy unit on VSS below and above. The NMOS rows sit above it in p+ rings whose west sides line up. The first row is the pair, dummy, XM2, XM2, XM1, XM2, XM2, dummy, so XM1 shares XM2's centroid. The second holds the start-up devices XM7 and XM8. The PMOS mirror (dummy, XM3, XM4, XM4, XM3, dummy) and the start-up pull-up XM5 sit above them in n+ rings in one NWell. XM5 is a single straight gate of 0.3 by 80 um along the top of the cell, nearly as long as the resistor below it. We left it unfolded, because an 80 um channel can only be folded into series devices, and the start-up study rules out a stack (DR-34). XC1 fills the east corner beside the NMOS rows. Its bottom plate drops onto the ring below on three via stacks, and VBN's Metal4 line runs from VBN's spine past the top plate's TopVia1 to the pin on the east edge, under the plate. Every N+ area outside the NWell lies inside a p+ ring, within 5 um of its nearest side (LU.b asks for 20 um).

| Pin | Edge | Metal |
|---|---|---|
| VDD | north | Metal1 strap, 1 um wide, over the pull-up's ring |
| VBN | east | Metal4 |
| VSS | south | Metal1 strap, 1 um wide, under the resistor's ring |

The mirror's two devices are each two fingers of 1u/4u (ng = 2), so that they can share a centroid. The cell is built and drawn as

```sh
make layout     # build/layout/bias.gds, by Magic as for the comparators
make pictures   # docs/pictures/bias.png, by tools/layout_picture.py in KLayout
```

and the picture above is that generated file.

### Extracted against hand values

`make bias-layout` extracts the cell with `signoff extract`, measures the resistance from s to VSS in ngspice at tt with s at 1 V and the other pins at 0 V, sums every wiring capacitor with one end on VBN, and sets both against hand values (`blocks/rc_oscillator/study/bias_layout.tcl`). The figures are from `make bias-layout` on a clone of f53c685, and the run on the tree of 18a83c3 gives the same ones.

| Figure | Extracted | Hand | Difference |
|---|---|---|---|
| Resistance from s to VSS | 214.058 kOhm | 213.981 kOhm | +0.04 % |
| VBN wiring capacitance | 50.94 fF | 36.73 fF | +38.7 % |

The resistor's hand value takes the five units as drawn (84.0 by 0.5 um, the size Magic reads back), 260 Ohm/sq, the kit's width offset of 12 nm and 35 Ohm um at each end, which is how the kit models the schematic's units (213.982 kOhm in ngspice). The plain sheet figure, 5 x 260 Ohm x 84 / 0.5 = 218.4 kOhm, is 2.0 % higher because it leaves out the width offset. The extracted units carry postsim=1, which takes 9 Ohm off each end (90 Ohm in all), and Magic adds 167 Ohm of wiring on the path (four joins of 30.7 Ohm, 27.7 Ohm from s to the first unit and about 17 Ohm in VSS), so the extracted value lies 77 Ohm above the schematic's. The transistors on s are off in this measurement and change it by less than 0.01 ppm.

The capacitance's hand value takes VBN's area and perimeter on each layer, traced through the GDS by `blocks/rc_oscillator/study/net_geometry.py`, with the area and perimeter coefficients of Magic's extraction file to the substrate, and counts the 11.5 um2 of the Metal4 line under the capacitor's bottom plate with the Metal4 to Metal5 coefficient (0.77 fF). The gate poly over active and the top plate over the MIM are left to the device models. The 14.21 fF that Magic finds beyond it has three parts, which the study's report (`build/bias_layout/bias_layout.md`) lists:

- 5.25 fF is gate poly over active. The kit's extraction file gives its poly area coefficient to every poly type, the gate types included, so Magic counts the 60 um2 of gate that VBN drives as wiring at 87.433 aF/um2, although the transistor model already holds that capacitance. A scratch Magic run on XM7's gate alone showed the same 16 um2 at 87.4 aF/um2.
- 5.19 fF goes to other nets beyond their overlaps. Of it, 4.99 fF is sidewall and fringe coupling to x, st and s, which the hand value does not model, and 0.20 fF goes to seven floating nets, one inside each rppd unit (the five and the two dummies), which the extraction ties down with Rfloat.
- 3.77 fF is the rest, on VSS and VDD. Extracting a scratch copy without the top plate put 3.6 fF of it on the fringe from the TopMetal1 top plate's edges down to the bottom plate. We have not traced the other 0.17 fF.

The 21.6 fF that VBN has to VDD comes mostly from XM5's 80 um gate contact over the NWell (about 11 fF). Against XC1's 0.49 pF all of it is small.

The start-up deck of `docs/rc_oscillator.md` also runs on the extracted netlist, as the last step of `make bias-layout`. From its zero-current state the cell reaches VBN = 0.78341 V and 1.1434 uA at tt (0.78347 V and 1.1439 uA on the schematic), 0.84172 V at slow_cold and 0.72485 V at fast_hot.

## The timing cell

![The timing cell](pictures/timing.png)

The timing cell holds R_T, C_T and the threshold divider of `docs/rc_oscillator.md`, drawn by `blocks/rc_oscillator/layout/timing.tcl`. It fills the lower tier of the block's floorplan, with the divider at the west end, C_T in the middle and R_T at the east end. Its GDS spans 254.19 by 42.81 um, and signoff gives its area as 10882 um2 and its wiring capacitance as 691.8 fF (`signoff run signoff/rc_oscillator.toml --only drc,lvs,pex` on the tree of 43e8b0a). Most of that capacitance is the resistor bodies' own, about 10 fF from each 120 um unit's inner net to the substrate. Like the other scripts it reads every size from the exported netlist, and it finds R_T, the three divider segments and C_T's units by their nets, so a resized unit, another even count of divider units per segment or another count of C_T's units that fills a square or nearly square array redraws the cell.

The divider's 36 units of 0.5 by 120 um lie in one stack inside a p+ ring, 0.98 um apart, with a dummy on VSS below and above. The segments are interleaved h m l l m h, six times from the bottom (h from VDD to VH, m from VH to VL, l from VL to VSS), so all three share the stack's centroid and a gradient in sheet resistance moves neither tap to first order. Along each segment the joins alternate between the west and east ends. Two units that are neighbours in the stack are joined by Metal1 between their heads, as in a plain serpentine, and the others by a Metal2 track beside the heads, two tracks on each side (`interleaved_stack` and `draw_interleaved` in `layout/lib/interleave.tcl`). VDD enters on Metal2 at the west edge beside the lowest unit. VL leaves the second and third units and VH the top two, each on Metal3 up the west side and then east along the north edge, VH below VL so that VL can rise to its pin without crossing VH.

The three decoupling capacitors sit over the divider, each with its two plates taken down on Metal4 to the lines of the nets it spans: XC2 from VDD to VH, XC3 from VH to VL and XC4 from VL to VSS. Their Metal5 bottom plates lie between the divider and their top plates, so VDD and VL on the top plates do not see the resistors.

C_T is a 2 by 2 array of its four 17.825 um units. The bottom plate drops onto the VSS strap on three via stacks. The north-west unit's top plate reaches a TopVia1 island north of the array, from which RAMP rises on Metal4 to its pin, and the north-east unit's top plate reaches east on TopMetal1 to a second island, which takes RAMP down to Metal2 and into R_T's ring.

R_T sits at the top of the tier's east end in its own p+ ring. Its eight rppd units (72 um) are stacked with a dummy above and below, and its four rhigh units (2.05 um) lie beside them on the west at the same pitch, with their own dummies. R1, which DRV drives, is the top rppd unit, and its west head rises on Metal2 straight to DRV's pin. R8's west head crosses to the first rhigh unit on Metal2 (net t8, labelled so that the DC study can probe it), and the last rhigh unit's west head carries RAMP west to C_T. The space under R_T stays empty, and R_T's ring drops to the VSS strap at the east end.

| Pin | Edge | Metal | Place (um) |
|---|---|---|---|
| VDD | west | Metal2 | y = 2.43 |
| VL | north | Metal3 | x = 108.0, under comparator_l |
| RAMP | north | Metal4 | x = 131.5, at the comparators' boundary |
| VH | north | Metal3 | x = 142.0, under comparator_h |
| DRV | north | Metal2 | x = 178.6, under logic |
| VSS | south | Metal1 strap, 1 um wide | along the whole cell |

DRV is the only switching line in the cell. It runs 5.2 um from R1's head to the north edge, the nearest metal of RAMP lies 5.6 um from it (Metal1 to Metal1), and VH and VL end more than 30 um away. VH's and VL's lines run side by side along the north edge for 105 um, 0.7 um apart, which couples them by about 7 fF. Both are held by their capacitors, so a kick on one moves the other by about 0.5 % of it. RAMP's Metal4 pin line crosses VH's Metal3 line once, a 0.3 by 0.6 um overlap. Lines wider than 0.3 um on Metal1 and 0.39 um on Metal2 to Metal5 (the plates, the 0.6 um Metal4 drops and the 1 um straps) keep the kit's wide-line spacings, rules M1.e, M1.f and Mn.e, Mn.f of the kit's deck, which signoff's drc runs. Our own measurement of these rules is not built yet (layout:wide_metal in `signoff/pending`).

`make layout` builds the cell as it does the others, and `make pictures` draws the picture above (`docs/pictures/timing.png`, a generated file).

Magic's "rc" extraction serves this cell although it holds no transistor: signoff's pex passes with 173 wiring resistors, so the timing cell keeps the library's "rc" parasitics.

### Extracted against hand values

`make timing-layout` extracts the cell with `signoff extract`, runs both netlists in one op at tt with VDD and DRV at 3.3 V and RAMP at 0 V, and sets the extracted figures against hand values (`blocks/rc_oscillator/study/timing_layout.tcl`, which shares its pieces with the bias cell's study). The figures are from `make timing-layout` on the tree of 43e8b0a.

| Figure | Extracted | Hand | Difference |
|---|---|---|---|
| R_T, DRV to RAMP | 321.687 kOhm | 321.236 kOhm | +0.14 % |
| R_T's rhigh share | 8.687 % | 8.642 % | +0.52 % |
| Divider, VDD to VSS | 2199.694 kOhm | 2198.142 kOhm | +0.07 % |
| VH / VDD | 0.66667 | 0.66667 | +0.001 % |
| VL / VDD | 0.33331 | 0.33333 | -0.007 % |
| RAMP wiring capacitance | 14.75 fF | 2.59 fF | +471 % |
| VH wiring capacitance | 32.11 fF | 19.70 fF | +63 % |
| VL wiring capacitance | 31.95 fF | 19.87 fF | +61 % |

The hand values take each unit as Magic read it back (72, 2.05 and 120 um long, 0.5 um wide), the kit's sheet resistance, width offset and end resistance at tt, and the 4.5 Ohm um that postsim=1 takes off each end. An rppd unit of R_T is then 260 Ohm/sq x 72/0.512 + 2 x 30.5/0.5 Ohm = 36.685 kOhm and an rhigh unit 1360 Ohm/sq x 2.05/0.42 + 2 x 75.5/0.5 Ohm = 6.940 kOhm, so R_T is 8 x 36.685 + 4 x 6.940 = 321.236 kOhm with 27.760 kOhm of rhigh. A divider unit is 260 x 120/0.512 + 122 Ohm = 61.060 kOhm, and 36 of them give 2198.142 kOhm with the taps at 24/36 and 12/36. The plain sheet sums without width offset and ends are 321.824 and 2246.400 kOhm, 0.2 % and 2.2 % high. The extracted values are higher by the wiring that Magic adds, 450 Ohm on R_T (30.7 Ohm for each Metal1 join, 50 Ohm for t8's Metal2 crossing and 66 Ohm for RAMP's way to C_T) and 1.55 kOhm on the divider (its Metal2 tracks and joins). 183 Ohm of R_T's wiring lies after t8, which raises the rhigh share.

The capacitances' hand values take each net's area and perimeter on every layer to the substrate and its overlaps with other nets' conductors, with the coefficients of Magic's extraction file, and leave a top plate over its own MIM to the capacitor model. Magic counts three things beyond them. Scratch extractions of the same GDS, each with one group of shapes taken out (not committed), put them in numbers:

- On RAMP, about 12.0 fF is the fringe from the edges of C_T's four top plates, 7.2 fF onto the bottom plate and 4.7 fF past it to the substrate. The kit's MIM model already holds 0.04 fF per um of edge, 11.4 fF for C_T, so the extracted netlist counts the edges of C_T about twice. That alone lowers the frequency on the extracted netlist by about 0.6 %.
- On VH and VL, each decoupling capacitor's top-plate edges add about 5.3 fF to the net of its top plate (onto the bottom plate below, to the substrate and to the resistor bodies under it), and the neighbouring capacitor's top plate adds 1.8 fF of fringe onto each bottom plate.
- VH's and VL's Metal3 lines add about 4.5 fF each, most of it the 6.9 fF of sidewall between them (6.65 fF by hand from the extraction file's sidewall rule), less the substrate fringe that the neighbour takes. The rppd bodies under the plates add about 0.75 fF to each.

So the resistances meet the 2 % target, and the three capacitances do not. Their differences are accounted for within 0.01 fF, and none of them is wiring that we drew and did not count.

### The osc bench with the extracted cell

`make timing-splice` runs the osc bench at tt on the block's schematic twice, once as it is and once in a copy of the tree whose block netlist has the extracted timing cell in place of the schematic one (`blocks/rc_oscillator/study/splice.tcl`). On the tree of 43e8b0a:

| Figure at tt | Schematic | Extracted timing cell |
|---|---|---|
| Frequency | 1.0042 MHz | 0.99674 MHz |
| Duty | 49.505 % | 49.498 % |
| Supply current | 15.382 uA | 15.356 uA |
| Start-up | 1.7519 us | 1.7571 us |

The frequency falls by 0.74 %. R_T is 0.07 % above the schematic's 321.454 kOhm, and RAMP's 14.75 fF is 0.74 % of the 1.99 pF that the ramp sees (C_T and the input gates, from the period study's fitted time constant), so the RC part of the period grows by 0.81 %. That part is about 91 % of the period, the rest being loop delay, which gives 0.74 %. The doubly counted MIM edges are most of RAMP's capacitance. The duty moves by 0.007 points.

## Tests

`tests/layout.test`, `tests/layout_rows.test` and `tests/layout_shapes.test` load the package into a child interpreter in which Magic's commands (`box`, `paint`, `label`, `port`, `select`, `load`, `cellname`, `drc`, `gds`, `clockwise` and the kit's generator calls) are stubs that record each call (`tests/magic_stubs.tcl`). The row tests replace the kit's finger with a fake one of active 0.9 + L by W + 0.6 um, so every expected coordinate was worked out by hand from the spacing values above. The cases cover finger widths, plain and matched rows with dummies (two and four fingers each, unequal counts in both orders), row planning, stacking of like and unlike kinds, spine placement and spacing, stubs and tracks, spines with their vias, label spots, ports and rails, both ring kinds, the reading of a finger's boxes from stubbed Magic shapes, finger placement, a whole cell and the GDS write. `tests/layout_passives.test` does the same for the resistors and capacitors, with the kit's rppd of 0.5 by 84 um and cap_cmim of 18 by 18 um as stubbed shapes: the turn of a unit, chains started on either side with their dummies and joins, unequal unit lengths, the capacitor and its arrays, the marks, the reading of passives from a netlist, the centroid row, rows aligned west and the edge straps. `tests/marks.test` builds small GDS files in KLayout and runs `marks.py` on them, with strips just under and just over each layer's gap (0.31 um for EXTBlock, 0.37 um for nSD), rhigh and rppd strips side by side, and every malformed input failing with the GDS left as it was. `tests/layout_interleave.test` covers the interleaved stack on a small two-chain stack and on the timing cell's pattern (slots, joins, track plan with overlapping and following spans in both orders, every refusal, the drawn joins and tracks), `series_chain` and `via_stack`. What the stubs cannot show is whether the kit's generator and Magic paint what the plan asks for. That is judged by DRC, LVS and extraction in `signoff run` on the built cells.

`make layout-mutants` (`tools/layout_mutants.py`) applies each of the 14 survivors of the library's mutant draw with seed 20261225 to a copy of the tree and runs `layout.test`, `layout_rows.test` and `layout_shapes.test` on it. At 349259c all 14 fail at least one case, and they still do on the tree with the passives (`make layout-mutants` on a clone of f53c685), where the survivors sit on moved lines. One of them (`$left_b == 1` in `matched_row`) used to loop forever, so `matched_row` now takes exactly as many steps as the two devices have fingers.

## The move into a package

The library used to sit in the block's `layout/lib/` folder and reach the netlist reader by a relative path. Moving it changed no drawn shape. `signoff run` on a clone of b8b1d41 (before) and the clean-clone CI run of 349259c (after) give the same areas (865.6 and 1539.1 um2) and wiring capacitances (51.08 and 64.19 fF) for comparator_h and comparator_l. The GDS layers of both cells are equal under an XOR in KLayout. comparator_h's extracted netlist is equal byte for byte. comparator_l's holds the same devices, resistors and capacitors and the same capacitance on every net, but Magic numbers the fragments of a few nets differently. Two `signoff extract` runs on the same GDS of b8b1d41 differ in the same way, so the numbering comes from Magic's extraction and not from the move.
