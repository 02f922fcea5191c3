# Area and perimeter of one net on each conductor layer of an SG13G2 GDS, with its overlaps.

import sys

import pya

# conductor stack, bottom up, as (name, layer, datatype); numbers from sg13g2.lyp
CONDUCTORS = [
    ("GatPoly", 5, 0),
    ("Metal1", 8, 0),
    ("Metal2", 10, 0),
    ("Metal3", 30, 0),
    ("Metal4", 50, 0),
    ("Metal5", 67, 0),
    ("TopMetal1", 126, 0),
]
CUTS = [
    ("Cont", 6, 0, "GatPoly", "Metal1"),
    ("Via1", 19, 0, "Metal1", "Metal2"),
    ("Via2", 29, 0, "Metal2", "Metal3"),
    ("Via3", 49, 0, "Metal3", "Metal4"),
    ("Via4", 66, 0, "Metal4", "Metal5"),
    ("TopVia1", 125, 0, "Metal5", "TopMetal1"),
]
ACTIV = (1, 0)
NWELL = (31, 0)
MIM = (36, 0)
RESISTOR_BODIES = [(128, 0), (24, 0)]  # PolyRes, RES
LABEL_DATATYPES = (1, 2, 25)  # label, pin, text


class GeometryError(Exception):
    pass


def option(name, default=None):
    value = globals().get(name, default)
    if value is None or value == "":
        raise GeometryError(f"no {name} given, run as klayout -b -r net_geometry.py -rd gds=PATH.gds -rd net=NAME")
    return value


def flat_layer(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


def micron2(region, dbu):
    return region.area() * dbu * dbu


def micron(edges, dbu):
    return edges.length() * dbu


# Meets the layers of the stack in turn, keeps each other net's overlap and returns the rest.
def walk(wiring, name, stack, side, everything, others, overlaps, dbu):
    uncovered = wiring.dup()
    for layer in stack:
        covered = uncovered & everything[layer]
        if covered.is_empty():
            continue
        for label, other in others[layer]:
            area = micron2(covered & other, dbu)
            if area > 0:
                overlaps.append((side, name, layer, label, area))
        uncovered -= covered
    return uncovered


def trace(path, wanted):
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise GeometryError(f"{path} cannot be read as GDS: {problem}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GeometryError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    top.flatten(True)
    dbu = layout.dbu

    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    conductors = {}
    for name, layer, datatype in CONDUCTORS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            index = layout.layer(layer, datatype)
        conductors[name] = l2n.make_layer(index, name)

    # Cut the resistor bodies out of the poly so that a resistor's two ends stay two nets.
    bodies = pya.Region()
    for layer, datatype in RESISTOR_BODIES:
        bodies += flat_layer(layout, top, layer, datatype)
    poly = conductors["GatPoly"] - bodies
    l2n.register(poly, "GatPoly wiring")
    conductors["GatPoly"] = poly

    for region in conductors.values():
        l2n.connect(region)
    for name, layer, datatype, below, above in CUTS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        cut = l2n.make_layer(index, name)
        l2n.connect(cut)
        l2n.connect(conductors[below], cut)
        l2n.connect(cut, conductors[above])

    for name, layer, _ in CONDUCTORS:
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            texts = l2n.make_text_layer(index, f"{name} {datatype}")
            l2n.connect(conductors[name], texts)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    net = circuit.net_by_name(wanted) if circuit else None
    if net is None:
        raise GeometryError(f"{path} has no label {wanted} on a conductor layer")

    # shapes of every net on every layer, flat
    activ = flat_layer(layout, top, *ACTIV)
    nwell = flat_layer(layout, top, *NWELL).merged()
    mim = flat_layer(layout, top, *MIM)
    devices = {"GatPoly": activ, "TopMetal1": mim}
    names = [name for name, _, _ in CONDUCTORS]
    everything = {name: flat_layer(layout, top, layer, datatype).merged() for name, layer, datatype in CONDUCTORS}
    everything["GatPoly"] -= bodies

    # The MIM lies between a bottom plate and its top plate and shields each from the other,
    # so the walks meet it as a layer of no net. The coupling across it is the capacitor's own.
    below_mim = names.index("Metal5") + 1
    stack = names[:below_mim] + ["MIM"] + names[below_mim:]
    everything["MIM"] = mim.merged()
    own = {}
    others = {name: [] for name in stack}
    for candidate in circuit.each_net():
        label = candidate.name or f"unnamed{candidate.cluster_id}"
        for name in names:
            shapes = l2n.shapes_of_net(candidate, conductors[name], True).merged()
            if shapes.is_empty():
                continue
            if candidate.cluster_id == net.cluster_id:
                own[name] = shapes
            else:
                others[name].append((label, shapes))

    print(f"net {wanted}")
    overlaps = []
    for name in names:
        position = stack.index(name)
        shapes = own.get(name, pya.Region())
        if shapes.is_empty():
            continue
        device = devices.get(name, pya.Region())
        wiring = shapes - device
        perimeter = shapes.edges().outside_part(device)

        # Walk down the stack. The first conductor met shields the rest, and what is left sees the substrate.
        open_area = walk(wiring, name, reversed(stack[:position]), "below", everything, others, overlaps, dbu)
        well_area = open_area & nwell

        # and up the stack, where the first conductor above takes the coupling
        walk(wiring, name, stack[position + 1:], "above", everything, others, overlaps, dbu)

        print(f"layer {name} area={micron2(wiring, dbu):.4f} perimeter={micron(perimeter, dbu):.4f}"
              f" open_area={micron2(open_area, dbu):.4f} well_area={micron2(well_area, dbu):.4f}"
              f" well_perimeter={micron(perimeter.inside_part(nwell), dbu):.4f}"
              f" device_area={micron2(shapes & device, dbu):.4f}")
    for side, name, other_layer, label, area in overlaps:
        print(f"overlap {side} {name} {other_layer} {label} {area:.4f}")


# KLayout turns sys.exit("text") into status 0, so the message is printed and the status is 1.
try:
    trace(option("gds"), option("net", "VBN"))
except (GeometryError, RuntimeError) as problem:
    print(f"error: {problem}", file=sys.stderr)
    sys.exit(1)
