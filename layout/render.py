import os

import pya

GDS = os.environ.get("COLUMN_CORE_GDS", "build/layout/column_core.gds")
PNG = os.environ.get("COLUMN_CORE_PNG", "doc/column_core_layout.png")

# LAYERS SHOWN
# layer, fill colour, stipple (0 solid, 1 hollow, others hatched)
SHOWN = [
    ("31/0", 0xd8e8ff, 0),   # NWell
    ("44/0", 0xf4f0d0, 0),   # ThickGateOx
    ("1/0", 0x3cb043, 0),    # Activ
    ("5/0", 0xd62728, 0),    # GatPoly
    ("128/0", 0x8c564b, 0),  # rppd body
    ("8/0", 0x1f3fbf, 5),    # Metal1
    ("10/0", 0xe377c2, 5),   # Metal2
    ("30/0", 0x2ca02c, 9),   # Metal3
    ("50/0", 0xff7f0e, 9),   # Metal4
    ("67/0", 0x9467bd, 9),   # Metal5
    ("36/0", 0x17becf, 1),   # MIM
    ("126/0", 0x7f7f7f, 11), # TopMetal1
]

# The core is drawn tall and narrow; the plot lies on its side, its bottom at the left.
layout = pya.Layout()
layout.read(GDS)
layout.transform(pya.DCplxTrans(1.0, 270.0, False, 0.0, 0.0))
view = pya.LayoutView()
view.show_layout(layout, False)
view.clear_layers()
for source, colour, stipple in SHOWN:
    node = pya.LayerPropertiesNode()
    node.source = source
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(PNG, 2400, 200, 0, 0, 0, pya.DBox(), False)
