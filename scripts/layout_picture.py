# Picture of a drawn cell for the docs, in KLayout's batch mode (klayout -zz -r)
import os
import pya

gds = os.environ["GDS"]
out = os.environ["OUT"]
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(out, 640, 720)
