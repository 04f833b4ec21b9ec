"""Renders the drawn ring core to docs/ring-layout.png (make layout-png).

Usage: python3 layout/render.py build/layout/ring.gds docs/ring-layout.png
Shows active, poly, Metal1 to Metal4 with the kit's layer colours.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 760)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
