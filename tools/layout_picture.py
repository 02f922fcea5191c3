# A cell's layout as a PNG, in the kit's layer colours.
#   klayout -zz -r tools/layout_picture.py -rd gds=CELL.gds -rd png=CELL.png [-rd width=1600]
import os
import sys

import pya


def main():
    gds = globals().get("gds")
    png = globals().get("png")
    if not gds or not png:
        raise SystemExit("error: give -rd gds=FILE and -rd png=FILE")
    if not os.path.isfile(gds):
        raise SystemExit(f"error: {gds} does not exist")
    width = int(globals().get("width", 1600))

    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    box = view.active_cellview().cell.dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px of {box.width():.2f} x {box.height():.2f} um")


try:
    main()
except SystemExit as stop:
    print(stop, file=sys.stderr)
    sys.exit(1)
