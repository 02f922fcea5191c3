# Prints a GDS as a Tcl dict of cells, each a dict of layers (and "instances") holding boxes in micrometres.

import pya

layout = pya.Layout()
layout.read(gds)


def um(value):
    return f"{value * layout.dbu:.3f}"


def braced(words):
    return "{" + " ".join(words) + "}"


for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
    layers = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        boxes = []
        for shape in cell.shapes(index).each(pya.Shapes.SBoxes | pya.Shapes.SPolygons | pya.Shapes.SPaths):
            box = shape.bbox()
            # the vertex count tells a rectangle from a merged outline
            corners = shape.polygon.num_points_hull()
            boxes.append(braced([um(box.left), um(box.bottom), um(box.right), um(box.top), str(corners)]))
        if boxes:
            layers.append((info.layer, info.datatype, sorted(boxes)))

    words = []
    for number, datatype, boxes in sorted(layers):
        words += [f"{number}/{datatype}", braced(boxes)]
    placed = [braced([instance.cell.name, um(instance.trans.disp.x), um(instance.trans.disp.y)])
              for instance in cell.each_inst()]
    if placed:
        words += ["instances", braced(sorted(placed))]
    print(cell.name, braced(words))
