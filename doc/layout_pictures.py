# ------------------------------------------------------------------------------
# layout_pictures.py : PNG pictures of the bitcell and the 2 x 2 tile
# ------------------------------------------------------------------------------
# klayout -zz -r doc/layout_pictures.py     (from the project root, after make layout)

import os
import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

# Pictures: GDS, PNG, size in pixels
pictures = [
    ("build/gds/sram8t_cell.gds", "doc/sram8t_cell.png", 800, 410),
    ("build/gds/sram8t_tile.gds", "doc/sram8t_tile.png", 800, 380),
]

for gds, png, width, height in pictures:
    if not os.path.exists(gds):
        raise SystemExit("layout_pictures: %s is missing, run make layout" % gds)
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(kit, "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print("wrote %s" % png)
