# =============================================================================
# png.py : renders the rms_core layout to a PNG with KLayout
# =============================================================================
# Run as: klayout -zz -r layout/png.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "rms_core.gds")
PNG = os.path.join(ROOT, "doc", "rms_core_layout.png")

# ---- layers shown, bottom up -------------------------------------------------
LAYERS = [
    ((64, 20), "nwell",  0x9aa0ff, 3),
    ((65, 20), "diff",   0x20c020, 0),
    ((65, 44), "tap",    0x80e080, 0),
    ((66, 20), "poly",   0xe03030, 0),
    ((86, 20), "rpm",    0xff80c0, 3),
    ((67, 20), "li1",    0xa060e0, 2),
    ((68, 20), "met1",   0x3060ff, 2),
    ((69, 20), "met2",   0xd0a000, 2),
    ((70, 20), "met3",   0x00c0c0, 2),
    ((89, 44), "capm",   0xff6000, 3),
    ((71, 20), "met4",   0x808080, 3),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.clear_layers()
for (layer, datatype), name, color, pattern in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = pattern
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 1400)
