# Layout library

Every cell of a block is drawn by its own Magic Tcl script, and the scripts share one library in `layout/`. The library reads each transistor's W, L, ng, m and nets from the netlist that xschem exports, so the schematic stays the one source of sizes. It draws each finger as its own instance of the kit's generator, lines the fingers up in rows, puts each row inside a closed tap ring and joins the nets with Metal1 stubs, a Metal2 track per net within a row and a Metal3 spine for a net that runs between rows.

The library is the Tcl package `layout` 0.1. It reads netlists through nersize's own reader, which nersize's package index offers on its own as `nersize::netlist` so that Magic does not load the rest of nersize. The Makefile names both folders in `TCLLIBPATH` when it starts Magic, and every file of either package is a prerequisite of every GDS, so a change to the library remakes all cells.

## Pieces

Most of the library is plain Tcl that plans positions. Only `finger_shapes`, `place_finger`, `paint_rect`, the label procedures and `write_gds` talk to Magic.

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
| `draw_cell` | all of the above for a list of rows and their ring taps | rows, ring taps, internal nets |
| `write_gds` | the GDS under the cell's name, with its size printed | cell name |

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

## Tests

`tests/layout.test`, `tests/layout_rows.test` and `tests/layout_shapes.test` load the package into a child interpreter in which Magic's commands (`box`, `paint`, `label`, `port`, `select`, `load`, `cellname`, `gds` and the kit's generator calls) are stubs that record each call (`tests/magic_stubs.tcl`). The row tests replace the kit's finger with a fake one of active 0.9 + L by W + 0.6 um, so every expected coordinate was worked out by hand from the spacing values above. The cases cover finger widths, plain and matched rows with dummies (two and four fingers each, unequal counts in both orders), row planning, stacking of like and unlike kinds, spine placement and spacing, stubs and tracks, spines with their vias, label spots, ports and rails, both ring kinds, the reading of a finger's boxes from stubbed Magic shapes, finger placement, a whole cell and the GDS write. What the stubs cannot show is whether the kit's generator and Magic paint what the plan asks for. That is judged by DRC, LVS and extraction in `signoff run` on the built cells.

`make layout-mutants` (`tools/layout_mutants.py`) applies each of the 14 survivors of the library's mutant draw with seed 20261225 to a copy of the tree and runs these three files on it. At 349259c all 14 fail at least one case. One of them (`$left_b == 1` in `matched_row`) used to loop forever, so `matched_row` now takes exactly as many steps as the two devices have fingers.

## The move into a package

The library used to sit in the block's `layout/lib/` folder and reach the netlist reader by a relative path. Moving it changed no drawn shape. `signoff run` on a clone of b8b1d41 (before) and the clean-clone CI run of 349259c (after) give the same areas (865.6 and 1539.1 um2) and wiring capacitances (51.08 and 64.19 fF) for comparator_h and comparator_l. The GDS layers of both cells are equal under an XOR in KLayout. comparator_h's extracted netlist is equal byte for byte. comparator_l's holds the same devices, resistors and capacitors and the same capacitance on every net, but Magic numbers the fragments of a few nets differently. Two `signoff extract` runs on the same GDS of b8b1d41 differ in the same way, so the numbering comes from Magic's extraction and not from the move.
