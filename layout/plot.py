"""Writes doc/integ1.png, the drawn first integrator, from build/gds/integ1.gds.

Run by `make doc/integ1.png` (klayout -zz -r layout/plot.py). The PNG is a
generated file: it is committed with this script, the GDS is not.
"""

import os

import pya

GDS = "build/gds/integ1.gds"
PNG = "doc/integ1.png"
LAYER_FILE = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH, HEIGHT = 1200, 450  # pixels; integ1 is about 444 by 152 um

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYER_FILE)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image_with_options(PNG, WIDTH, HEIGHT, 0, 0, 0, pya.DBox(), False)
print(f"{PNG}: {GDS} at {WIDTH} x {HEIGHT}")
