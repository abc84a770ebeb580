"""Write doc/comparator_layout.png, a plot of build/layout/comparator.gds.

Other paths may be given as: layout_png.py [GDS [PNG]].
"""
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "comparator.gds")
PNG = os.path.join(ROOT, "doc", "comparator_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(gds=GDS, png=PNG):
    if not os.path.isfile(gds):
        sys.exit(f"no layout: {gds}")
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 800)


if __name__ == "__main__":
    main(*sys.argv[1:3])
