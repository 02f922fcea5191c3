# Adds the resistor marker layers that Magic leaves out of its GDS.

import math
import os
import shutil
import sys
import tempfile

import pya

EXTBLOCK = (111, 0)
NSD = (7, 0)

# layers each resistor kind needs
KINDS = {
    "rppd": [EXTBLOCK],
    "rhigh": [EXTBLOCK, NSD],
}

ENCLOSURE = 0.18  # Rppd.d, Rhi.c, Rhi.e
GRID = 0.005

# Gaps are filled by growing and shrinking by half the widest gap to close. EXTBlock
# closes up to its minimum space of 0.31 um (EXTB.b), as Magic's own EXTBLOCK output rule
# does. nSD must match pSD exactly (Rhi.b), and Magic's pSD output grows and shrinks by
# 0.185 um, so nSD closes every gap up to 0.37 um as pSD does.
CLOSING = {
    EXTBLOCK: 0.155,
    NSD: 0.185,
}


class MarksError(Exception):
    pass


def argument(name):
    value = globals().get(name)
    if not value:
        raise MarksError(f"no {name} file given, run as klayout -b -r marks.py -rd gds=PATH.gds -rd marks=PATH.marks")
    if not os.path.isfile(value):
        raise MarksError(f"{value}: no such file")
    return value


def read_marks(path):
    entries = []
    with open(path) as channel:
        for number, line in enumerate(channel, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            where = f"{path}:{number}"
            fields = text.split()
            if len(fields) != 5:
                raise MarksError(f"{where}: expected KIND X0 Y0 X1 Y1, got \"{text}\"")
            kind = fields[0]
            if kind not in KINDS:
                known = ", ".join(sorted(KINDS))
                raise MarksError(f"{where}: unknown resistor kind \"{kind}\", known kinds are {known}")
            try:
                x0, y0, x1, y1 = (float(field) for field in fields[1:])
            except ValueError:
                raise MarksError(f"{where}: the extent \"{' '.join(fields[1:])}\" is not four numbers") from None
            if not all(math.isfinite(value) for value in (x0, y0, x1, y1)):
                raise MarksError(f"{where}: the extent \"{' '.join(fields[1:])}\" is not four numbers")
            if x1 <= x0 or y1 <= y0:
                raise MarksError(f"{where}: empty or reversed box {x0:g} {y0:g} {x1:g} {y1:g}, X1 must exceed X0 and Y1 must exceed Y0")
            entries.append((kind, x0, y0, x1, y1))
    if not entries:
        raise MarksError(f"{path}: no resistor units listed")
    return entries


def read_layout(path):
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MarksError(f"{path}: cannot be read as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise MarksError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def in_units(value, layout):
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise MarksError(f"the database unit of {layout.dbu:g} um does not divide {value:g} um")
    return round(units)


def outward(box, grid):
    # Round to whole database units first, because 0.48 / 0.001 lands just below 480.
    x0, y0, x1, y1 = (round(value) for value in box)
    return pya.Box(x0 // grid * grid, y0 // grid * grid, -(-x1 // grid) * grid, -(-y1 // grid) * grid)


def add_marks(layout, top, entries):
    grid = in_units(GRID, layout)
    enclosure = in_units(ENCLOSURE, layout)

    # boxes per layer
    wanted = {}
    for kind, *box in entries:
        scaled = outward([value / layout.dbu for value in box], grid)
        for layer in KINDS[kind]:
            wanted.setdefault(layer, pya.Region()).insert(scaled)

    # grow, close gaps, merge
    for (number, datatype), region in sorted(wanted.items()):
        closing = in_units(CLOSING[(number, datatype)], layout)
        region.size(enclosure)
        region.size(closing)
        region.size(-closing)
        index = layout.layer(number, datatype)
        shapes = top.shapes(index)
        region += pya.Region(shapes)
        region.merge()
        # Only polygons, boxes and paths are replaced, so any labels on the layer stay.
        shapes.clear(pya.Shapes.SAll & ~pya.Shapes.STexts)
        shapes.insert(region)


def write_in_place(layout, path):
    # Write beside the original and rename over it, so a failed write leaves it whole.
    folder = os.path.dirname(os.path.abspath(path))
    handle, partial = tempfile.mkstemp(dir=folder, prefix=".marks-", suffix=".gds")
    os.close(handle)
    try:
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        layout.write(partial, options)
        shutil.copymode(path, partial)
        os.replace(partial, path)
    except BaseException:
        if os.path.exists(partial):
            os.remove(partial)
        raise


def main():
    gds_path = argument("gds")
    marks_path = argument("marks")
    entries = read_marks(marks_path)
    layout, top = read_layout(gds_path)
    add_marks(layout, top, entries)
    write_in_place(layout, gds_path)


# KLayout turns sys.exit("text") and sys.exit(True) into status 0, so errors are
# printed here and the script leaves with the integer 1.
try:
    main()
except (MarksError, OSError, RuntimeError) as error:
    sys.stderr.write(f"error: marks.py: {error}\n")
    sys.stderr.flush()
    sys.exit(1)
