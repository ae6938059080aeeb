"""Render a GDS to a small PNG with the kit's layer colours; doc/ldo_core_layout.png is made by this script."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=760)
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = round(args.width * box.height() / box.width())
view.save_image(args.png, args.width, height)
print(f"wrote {args.png} ({args.width} x {height} pixels)")
