# Writes the tracer's test cell: an L of two Metal1 rectangles, a Via1 up to a Metal2 strip
# labelled by the label option, and a loose Metal1 rectangle under the strip.

import pya

layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell("bias")

def box(layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(layer, 0)).insert(pya.DBox(x0, y0, x1, y1))

box(8, 0, 0, 4, 1)
box(8, 3, 0, 4, 5)
box(19, 3.4, 0.4, 3.6, 0.6)
box(10, 3, 0, 10, 1)
box(8, 6, 0, 8, 1)
cell.shapes(layout.layer(10, 25)).insert(pya.Text(label, pya.Trans(pya.Point(9500, 500))))
layout.write(gds)
