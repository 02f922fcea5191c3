# Writes the timing study's test cell: RAMP and VL as Metal2 strips, and VH as a Metal5 bottom
# plate under a MIM and a VDD top plate whose strap leaves over the plate's margin.
# The label named by the missing option is left out.

import pya

layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell("timing")


def box(layer, datatype, x0, y0, x1, y1):
    cell.shapes(layout.layer(layer, datatype)).insert(pya.DBox(x0, y0, x1, y1))


def label(layer, name, x, y):
    if name != missing:
        cell.shapes(layout.layer(layer, 25)).insert(pya.Text(name, pya.Trans(pya.Point(int(x * 1000), int(y * 1000)))))


box(10, 0, 0, 20, 10, 21)
label(10, "RAMP", 5, 20.5)
box(10, 0, 0, 30, 20, 31)
label(10, "VL", 5, 30.5)
box(67, 0, 0, 0, 10, 10)
label(67, "VH", 0.5, 0.5)
box(36, 0, 1, 1, 9, 9)
box(126, 0, 1.2, 1.2, 8.8, 8.8)
box(126, 0, 8.8, 4, 12, 6)
label(126, "VDD", 11.5, 5)
layout.write(gds)
