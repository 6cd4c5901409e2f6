# ------------------------------------------------------------------------
# render_routed.py  picture of the routed decimator for doc/
# ------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

# Only li1 and the metals are shown: at this scale the device layers of
# the standard cells merge into a grey field.
SHOWN = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main(gds_path, png_path, width=700):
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
