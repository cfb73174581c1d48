import os

import pya

# klayout -rd gds=... -rd png=... -rd size=WIDTHxHEIGHT -rd text=true|false
GDS = gds  # noqa: F821
PNG = png  # noqa: F821
WIDTH, HEIGHT = (int(part) for part in size.split("x"))  # noqa: F821
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.isfile(GDS):
    raise RuntimeError(f"layout_png: {GDS} is missing")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", text)  # noqa: F821
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"layout_png: wrote {PNG}")
