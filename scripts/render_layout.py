# ------------------------------------------------------------------------
# render_layout.py  layout pictures for doc/
# ------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

# Implants, wells and cuts hide the devices of the analog cell at this
# scale, so only the conducting layers and the MIM marker are shown. In
# the routed decimator the standard cells' device layers merge into a grey
# field, so only li1 and the metals are shown.
SHOWN = {
    "cell":   {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
               (71, 20), (89, 44)},
    "routed": {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)},
}


def main(gds_path, png_path, kind="cell", width=800):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds_path)
    view.load_layer_props(layers)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN[kind]
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    width = int(width)
    height = round(width * box.height() / box.width())
    view.save_image(png_path, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:5])
