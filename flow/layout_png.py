import os

import pya

GDS = "build/flow/results/ihp-sg13g2/otter_seq/base/6_final.gds"
PNG = "doc/otter_seq_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.isfile(GDS):
    raise RuntimeError(f"otter_seq layout_png: {GDS} is missing, run make flow first")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 600, 600)
print(f"otter_seq layout_png: wrote {PNG}")
