import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("layers", help="the kit's KLayout layer properties (.lyp)")
parser.add_argument("output")
parser.add_argument("--cell", required=True)
parser.add_argument("--width", type=int, default=900)
arguments = parser.parse_args()

for path in (arguments.gds, arguments.layers):
    if not Path(path).is_file():
        sys.exit(f"gen/layout_picture.py: cannot read {path}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(arguments.gds, True)
layout = view.cellview(index).layout()
if not layout.has_cell(arguments.cell):
    sys.exit(f"gen/layout_picture.py: {arguments.gds} has no cell {arguments.cell}")
view.cellview(index).cell = layout.cell(arguments.cell)
view.load_layer_props(arguments.layers)
view.max_hier()

box = layout.cell(arguments.cell).dbbox()
height = round(arguments.width * box.height() / box.width())
view.zoom_box(box.enlarged(0.5, 0.5))
view.timer()
view.save_image(arguments.output, arguments.width, height)
