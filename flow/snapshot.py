import os
import pya

# Run with klayout -zz -r after flow/run.sh; GDS names the routed block's 6_final.gds.
source = os.environ["GDS"]
target = os.environ.get("PNG", "doc/hormac_ctrl_routed.png")
size = int(os.environ.get("SIZE", "600"))

view = pya.LayoutView()
view.load_layout(source, "sg13g2")
view.load_layer_props(os.environ["LAYER_PROPS"])
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(target, size, size)
