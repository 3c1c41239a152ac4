"""Plot of the built illo_int_c layout, written to doc/illo_int_c_layout.png."""

import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/illo_int_c.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/illo_int_c_layout.png"

# layer, datatype and colour of what is shown, from the bottom up
LAYERS = [
    ((64, 18), 0x404040),   # deep n-well
    ((64, 20), 0x3c5a3c),   # n-well
    ((65, 20), 0x2f8f2f),   # diffusion
    ((66, 20), 0xc03030),   # poly
    ((67, 20), 0x9a6acb),   # local interconnect
    ((68, 20), 0x3070d0),   # metal1
    ((69, 20), 0xd08a30),   # metal2
    ((70, 20), 0x40b0b0),   # metal3
    ((71, 20), 0xc0c040),   # metal4
    ((89, 44), 0xe0e0e0),   # MIM top plate
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = 0xff000000 | colour
    props.frame_color = 0xff000000 | colour
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
view.update_content()
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 1800, 300, 0, 1, 0, db.DBox(), False)
