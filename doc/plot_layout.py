import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/jt_ptat.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/jt_ptat_layout.png"

# layer, fill colour, dither pattern
STYLE = [
    ((64, 20), 0xc8c8a0, 1),
    ((65, 20), 0x2ca02c, 0),
    ((65, 44), 0x8c564b, 0),
    ((66, 20), 0xd62728, 0),
    ((67, 20), 0x9467bd, 2),
    ((68, 20), 0x1f77b4, 2),
    ((69, 20), 0xe377c2, 3),
    ((70, 20), 0x17becf, 3),
    ((89, 44), 0xff7f0e, 5),
    ((71, 20), 0xbcbd22, 4),
    ((72, 20), 0x7f7f7f, 4),
]

view = lay.LayoutView()
view.load_layout(GDS, False)
view.clear_layers()
for (layer, datatype), colour, dither in STYLE:
    props = lay.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 740)
