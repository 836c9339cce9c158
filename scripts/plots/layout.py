"""PNG of the drawn core: python3 scripts/plots/layout.py LAYOUT.gds OUT.png (a python with the klayout module)."""

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# drawing layers, bottom to top, with their colours
LAYERS = [
    ((65, 20), 0x60C060, "diff"),
    ((65, 44), 0x60C060, "tap"),
    ((66, 20), 0xE04040, "poly"),
    ((67, 20), 0xA0A0FF, "li"),
    ((68, 20), 0x4060FF, "met1"),
    ((69, 20), 0xC040C0, "met2"),
    ((70, 20), 0x20C0C0, "met3"),
    ((71, 20), 0xE0A020, "met4"),
    ((72, 20), 0x808080, "met5"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
layout = view.cellview(0).layout()
view.clear_layers()
for (number, datatype), colour, name in LAYERS:
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    node = lay.LayerProperties()
    node.source = f"{number}/{datatype}@1"
    node.name = name
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 2 if name in ("diff", "tap", "poly") else 5
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 900, 1300, 0, 0, 0, db.DBox(), False)
