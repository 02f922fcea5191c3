# Writes a test GDS from a list of boxes and placements in micrometres.

import pya

layout = pya.Layout()
layout.dbu = float(globals().get("dbu") or 0.001)


def cell(name):
    found = layout.cell(name)
    return found if found is not None else layout.create_cell(name)


def units(values):
    return [round(float(value) / layout.dbu) for value in values]


# CELL LAYER/DATATYPE X0 Y0 X1 Y1, or place CHILD PARENT X Y
with open(shapes) as channel:
    for line in channel:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "place":
            child, parent = cell(fields[1]), cell(fields[2])
            x, y = units(fields[3:5])
            parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(x, y)))
        else:
            number, datatype = (int(part) for part in fields[1].split("/"))
            cell(fields[0]).shapes(layout.layer(number, datatype)).insert(pya.Box(*units(fields[2:6])))

layout.write(gds)
