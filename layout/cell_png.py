# Picture of a drawn cell: klayout -zz -rd gds=IN.gds -rd png=OUT.png -rd size=WIDTHxHEIGHT -r layout/cell_png.py

import os
import sys

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width, height = (int(value) for value in size.split("x"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Implants and markers hide the devices at this scale, so only the wells
# (the deep n-well too), diffusion, poly and the wiring layers are shown.
shown = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}
layout = view.cellview(0).layout()
item = view.begin_layers()
while not item.at_end():
    node = item.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in shown
    item.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)
if not os.path.getsize(png):
    sys.exit(f"no picture written to {png}")
