# ------------------------------------------------------------------------------
# layout_pictures.py : PNG pictures of the bitcell, tile and array
# ------------------------------------------------------------------------------
# klayout -zz -r doc/layout_pictures.py     (from the project root, after make layout)

import os
import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

# Pictures: GDS, PNG, size in pixels, labels shown
pictures = [
    ("build/gds/sram8t_cell.gds",  "doc/sram8t_cell.png",  800, 410, True),
    ("build/gds/sram8t_tile.gds",  "doc/sram8t_tile.png",  800, 380, True),
    ("build/gds/sram8t_array.gds", "doc/sram8t_array.png", 800, 400, False),
]

for gds, png, width, height, labels in pictures:
    if not os.path.exists(gds):
        raise SystemExit("layout_pictures: %s is missing, run make layout" % gds)
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(kit, "sg13g2.lyp"))
    view.set_config("text-visible", "true" if labels else "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print("wrote %s" % png)
