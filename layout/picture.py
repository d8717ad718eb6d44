"""Writes a PNG picture of a layout (by default build/gds/ota.gds to doc/plots/ota_layout.png) through KLayout's LayoutView."""

import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ota_layout.png"
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(properties)
view.max_hier()

# contacts, vias and the kit's marker layers only clutter a picture of the whole block
hidden = {6, 19, 29, 49, 66, 125, 129, 51, 52, 63, 40, 189}
for layer in view.each_layer():
    if layer.source_layer in hidden:
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(target, 760, 880)
