# PNG of a built GDS for the docs: klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
props = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(props):
    view.load_layer_props(props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
