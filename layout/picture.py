# generates doc/CELL_layout.png from build/gds/CELL.gds (make layout-png)
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = sys.argv[1] if len(sys.argv) > 1 else "bgr_core"
GDS = os.path.join(ROOT, f"build/gds/{CELL}.gds")
PNG = os.path.join(ROOT, sys.argv[2] if len(sys.argv) > 2 else f"doc/{CELL}_layout.png")
HEIGHT = 900

COLOURS = [
    ((64, 20), 0x9fd89f), ((65, 20), 0x2e8b57), ((65, 44), 0x6b8e23), ((66, 20), 0xd03030),
    ((86, 20), 0xf0b0f0), ((67, 20), 0x9370db), ((68, 20), 0x4169e1), ((69, 20), 0xdaa520),
    ((70, 20), 0x20b2aa), ((71, 20), 0xff8c00), ((89, 44), 0x8b4513),
]

view = lay.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in COLOURS:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.active_cellview().layout().top_cell().dbbox()
width = int(HEIGHT * box.width() / box.height())
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(PNG, width, HEIGHT)
print(PNG, os.path.getsize(PNG), "bytes")
