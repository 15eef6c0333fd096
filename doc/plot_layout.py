# ----------------------------------------------------------------------
# plot_layout.py    Draws a layout PNG for the documents
# ----------------------------------------------------------------------

# Generates doc/comparator_layout.png and doc/ladder_row_layout.png. Run
# from the project's root after `make layout`, once for each cell:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -rd cell=ladder_row -r doc/plot_layout.py

import os

import pya

SIZES = {"comparator": (1000, 880), "ladder_row": (420, 1200)}

name   = globals().get("cell", "comparator")
root   = os.getcwd()
source = os.path.join(root, f"build/layout/{name}/{name}.gds")
target = os.path.join(root, f"doc/{name}_layout.png")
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
view.save_image(target, *SIZES[name])
