import os
import pya

# Renders the GDS in the kit's layer colours. Run it with klayout -zz -r after make layout, with KLAYOUT_PATH as there.
source = os.environ.get("GDS", "build/gds/hormac_ota.gds")
target = os.environ.get("PNG", "doc/hormac_ota_layout.png")
view = pya.LayoutView()
view.load_layout(source, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(target, int(os.environ.get("SIZE", "900")), int(os.environ.get("SIZE", "900")))
