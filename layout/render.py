import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# keep only the drawing layers that tell the block apart
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, min(height, 2 * width))
