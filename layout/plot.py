#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description="PNG picture of a GDS with the kit's layer colours")
parser.add_argument("gds", type=Path)
parser.add_argument("png", type=Path)
parser.add_argument("--width", type=int, default=700)
args = parser.parse_args()

if not args.gds.is_file():
    sys.exit(f"plot: {args.gds}: no such file")
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if not properties.is_file():
    sys.exit(f"plot: {properties}: no layer properties")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(args.gds), True)
view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()

# implants, markers and fill-related layers hide the devices, so only wells,
# diffusion, poly, metals and the MIM are drawn
shown = {(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

box = view.active_cellview().cell.dbbox()
view.zoom_box(box)
height = round(args.width * box.height() / box.width())
view.save_image(str(args.png), args.width, height)
size = args.png.stat().st_size
print(f"plot: {args.png} {args.width} x {height}, {size} bytes")
