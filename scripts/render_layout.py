# ------------------------------------------------------------------------
# render_layout.py  generates the kv_ota1 layout picture in doc/
# ------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

# Implants, wells and cuts hide the devices at this scale, so only the
# conducting layers and the MIM marker are shown.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44)}


def main(gds_path, png_path, width=800):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds_path)
    view.load_layer_props(layers)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(png_path, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
