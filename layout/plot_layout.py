"""Layout plot: renders a drawn block's GDS through KLayout with the kit's layer colours.

    $PYTHON_EXE layout/plot_layout.py build/layout/sampler.gds doc/layout_sampler.png

Run by `make layout-plot`; the PNG is committed, the GDS is not.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown: diffusion, poly, contacts, metal 1 to 4 and their vias, the n-well, the labels,
# and the MIM and TopMetal1 of the CTLE's capacitors.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
         (31, 0), (8, 25), (10, 25), (30, 25), (50, 25), (8, 2), (10, 2), (30, 2), (50, 2),
         (36, 0), (126, 0)}


def main(gds, png, width=1200):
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
    height = int(width * box.height() / box.width()) + 1
    view.set_config("background-color", "#ffffff")
    view.zoom_box(box)
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise SystemExit(f"plot_layout: no image written to {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
