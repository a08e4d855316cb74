# ==============================================================================
# layout_png.py  --  picture of a drawn cell for the datasheet
# ==============================================================================

# KLayout has no Tcl interface, so this one script is Python, run by
# `klayout -zz -r` from the Makefile with the kit's layer colours.

import os

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

view.load_layout(os.environ["LAYOUT_GDS"], True)
view.load_layer_props(os.environ["LAYOUT_LYP"])
view.max_hier()
view.zoom_fit()

view.save_image(os.environ["LAYOUT_PNG"], 800, 600)
