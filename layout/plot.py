# Picture of the drawn core for the documents

import os

import pya

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/gds/lna_core.gds")
PNG = os.path.join(ROOT, "doc/img/lna_core_layout.png")

# diffusion, wells, poly and the metals; the kit's markers and implants only clutter the picture
SHOWN = {(1, 0), (31, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0),
         (8, 25), (10, 25), (67, 25)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PDK + "/libs.tech/klayout/tech/sg13g2.lyp")
for layer in view.each_layer():
    info = layer.source_layer, layer.source_datatype
    layer.visible = info in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 900, 820, 0, 0, 0, pya.DBox(), False)
