# ==============================================================================
# array_png.py  Picture of a drawn DAC array
# ==============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Layers shown
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (14, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, False)
view.load_layer_props(PROPERTIES)
view.max_hier()

# Hide marker and label layers
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.zoom_fit()
view.save_image_with_options(PNG, 560, 1200, 0, 0, 0, db.DBox(), False)
