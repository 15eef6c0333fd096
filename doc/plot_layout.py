# ----------------------------------------------------------------------
# plot_layout.py    Draws doc/comparator_layout.png from the layout
# ----------------------------------------------------------------------

# Generates doc/comparator_layout.png. Run from the project's root after
# `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r doc/plot_layout.py

import os

import pya

root   = os.getcwd()
source = os.path.join(root, "build/layout/comparator/comparator.gds")
target = os.path.join(root, "doc/comparator_layout.png")
tech   = os.path.join(os.environ["PDK_ROOT"],
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(target, 1000, 880)
