"""Layout plot: renders a drawn block's GDS through KLayout with the kit's layer colours.

    $PYTHON_EXE layout/plot_layout.py build/layout/sampler.gds doc/layout_sampler.png

Run by `make layout-plot`; the PNG is committed, the GDS is not.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown: diffusion, poly and the poly resistor bodies, contacts, metal 1 to 5, TopMetal1
# and their vias, the MIM and its vias, the n-well and the labels.
SHOWN = {(1, 0), (5, 0), (128, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
         (66, 0), (67, 0), (125, 0), (126, 0), (36, 0), (129, 0),
         (31, 0), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25),
         (8, 2), (10, 2), (30, 2), (50, 2), (67, 2), (126, 2)}


def main(gds, png, side=1200):
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout: no GDS at {gds}")
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        raise SystemExit(f"plot_layout: no layer properties at {lyp}")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
    # the longer side gets the pixels, so a tall block is no larger a file than a wide one
    scale = side / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    view.set_config("background-color", "#ffffff")
    view.zoom_box(box)
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise SystemExit(f"plot_layout: no image written to {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
