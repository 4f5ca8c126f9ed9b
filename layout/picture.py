import os

import pya

# PICTURE OF THE CORE
# Called as klayout -zz -r layout/picture.py -rd gds=... -rd png=...
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Implants, oxide and markers hide the devices, so only conductors and wells are shown.
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (126, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
bounds = view.active_cellview().cell.dbbox()
height = 1000
view.save_image(png, int(height * bounds.width() / bounds.height()), height)
