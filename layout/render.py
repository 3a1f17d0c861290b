# ----------------------------------------------------------------------
# render.py           picture of the block layout for the datasheet
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 600
MARGIN = 0.04

# layers drawn, by their GDS numbers in the kit's layer properties
SHOWN = {
    (64, 20),   # nwell
    (65, 20),   # diff
    (65, 44),   # tap
    (66, 20),   # poly
    (67, 20),   # li1
    (67, 44),   # mcon
    (68, 20),   # met1
    (68, 44),   # via
    (69, 20),   # met2
    (69, 44),   # via2
    (70, 20),   # met3
    (71, 20),   # met4
    (72, 20),   # met5
    (89, 44),   # capm
}


def fail(text):
    print(f"render.py: {text}", file=sys.stderr)
    sys.exit(1)


def main(arguments):
    if len(arguments) != 2:
        fail("usage: render.py LAYOUT.gds PICTURE.png")
    layout_path, picture_path = arguments

    if not os.path.isfile(layout_path):
        fail(f"{layout_path}: no such file")
    pdk_root = os.environ.get("PDK_ROOT", "")
    properties = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not pdk_root or not os.path.isfile(properties):
        fail(f"no layer properties at {properties}, PDK_ROOT is \"{pdk_root}\"")

    # layout and top cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(layout_path, True)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{layout_path} has {len(tops)} top cells, not one")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"{layout_path}: top cell {top.name} is empty")

    # layer properties of the kit
    view.load_layer_props(properties)
    drawn = 0
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        shown = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = shown
        drawn += shown
        entry.next()
    if drawn == 0:
        fail(f"{properties} names none of the drawn layers")
    view.max_hier()

    # picture
    pad = MARGIN * max(box.width(), box.height())
    view.zoom_box(box.enlarged(pad, pad))
    height = round(WIDTH * (box.height() + 2 * pad) / (box.width() + 2 * pad))
    view.save_image(picture_path, WIDTH, height)
    if not os.path.isfile(picture_path) or os.path.getsize(picture_path) == 0:
        fail(f"{picture_path} was not written")
    print(f"{top.name} {box.width():.2f} by {box.height():.2f} um, {WIDTH} by {height} pixels")


if __name__ == "__main__":
    main(sys.argv[1:])
