# Core layout picture
#
# Run as: klayout -zz -r layout/core_png.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

import os
import sys

import pya

gds_path = globals().get("gds", "build/layout/core.gds")
png_path = globals().get("png", "doc/core_layout.png")
size = int(globals().get("size", "900"))

# Layers shown: GDS layer, datatype, colour, KLayout stipple, name
SHOWN = [
    (31, 0, 0x9db4ff, 2, "NWell"),
    (1, 0, 0x00b000, 0, "Activ"),
    (5, 0, 0xd00000, 0, "GatPoly"),
    (8, 0, 0x4080ff, 0, "Metal1"),
    (10, 0, 0xd0a000, 0, "Metal2"),
    (30, 0, 0x00a0a0, 0, "Metal3"),
    (50, 0, 0xa000a0, 0, "Metal4"),
    (36, 0, 0x606060, 1, "MIM"),
]

if not os.path.exists(gds_path):
    sys.exit(f"core_png: no layout at {gds_path}")

print(f"core_png: reading {gds_path}")
view = pya.LayoutView()
view.load_layout(gds_path, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, stipple, name in SHOWN:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

cell = view.cellview(0).cell
box = cell.dbbox()
height = max(1, int(size * box.height() / box.width())) if box.width() > 0 else size
view.save_image(png_path, size, height)
print(f"core_png: wrote {png_path} ({size} x {height} px, {box.width():.1f} x {box.height():.1f} um)")
