# ============================================================================
# memory_core_png.py  Makes the committed pictures of the drawn layouts
# ============================================================================
import os
import sys

import klayout.lay as lay

# Implants and cuts are left out so that the straps stay readable.
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (67, 20),
    (68, 20), (69, 20), (70, 20), (71, 20), (68, 5), (69, 5), (70, 5), (71, 5),
}

view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-font-size", "16")

layer = view.begin_layers()
while not layer.at_end():
    props = layer.current().dup()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

view.max_hier()
view.zoom_fit()
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (900, 1100)
view.save_image(sys.argv[2], width, height)
