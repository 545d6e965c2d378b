# Picture of the capacitor array: klayout -zz -rd gds=IN.gds -rd png=OUT.png -r layout/cdac_png.py

import os
import sys

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()

# (layer, datatype, fill, frame, dither), drawn in this order, each over the
# last; dither 0 is solid and 1 hollow. met1 goes over met2 so that the lanes
# under the tiles show.
styles = [
    (69, 20, 0xf8d8b0, 0xe0a060, 0),
    (68, 20, 0x40a040, 0x208020, 0),
    (70, 20, 0x30a0a0, 0x208080, 1),
    (89, 44, 0x606060, 0x404040, 1),
    (71, 20, 0x3050d0, 0x1030a0, 5),
]
for layer, datatype, fill, frame, dither in styles:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = fill
    node.frame_color = frame
    node.dither_pattern = dither
    node.width = 1
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 560, 1200)
if not os.path.getsize(png):
    sys.exit(f"no picture written to {png}")
