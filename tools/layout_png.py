"""Generates doc/rf_core_layout.png from the drawn core, with the PDK's layer colours.

Run after `make layout`: klayout -b -r tools/layout_png.py
"""
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
view = pya.LayoutView()
view.load_layout(os.path.join(root, "build/layout/rf_core.gds"), 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc/rf_core_layout.png"), 1200, 700)
