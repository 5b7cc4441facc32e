"""Ring layout picture: writes doc/img/layout.png from build/layout/ring.gds."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/ring.gds"
PNG = "doc/img/layout.png"
WIDTH = 1600

# Layers drawn, bottom first: GDS layer, datatype, colour, name
LAYERS = [
    (64, 20, 0x8c8c3c, "nwell"),
    (65, 20, 0x2e9e2e, "diff"),
    (65, 44, 0x7bc47b, "tap"),
    (66, 20, 0xd03030, "poly"),
    (67, 20, 0x9a6ad0, "li"),
    (68, 20, 0x3f6fd8, "met1"),
    (69, 20, 0xd860c8, "met2"),
    (70, 20, 0x38b8c8, "met3"),
    (89, 44, 0xe8a040, "capm"),
    (71, 20, 0x707070, "met4"),
]

if not os.path.exists(GDS):
    sys.exit(f"plot: {GDS} is missing, run make layout first")

# Size the picture to the layout's own aspect
print(f"plot: reading {GDS}")
layout = db.Layout()
layout.read(GDS)
box = layout.top_cell().dbbox()
height = round(WIDTH * box.height() / box.width())

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for number, datatype, colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if number < 68 else 5
    view.insert_layer(view.end_layers(), props)

view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(PNG, WIDTH, height)
print(f"plot: wrote {PNG} ({WIDTH} x {height})")
