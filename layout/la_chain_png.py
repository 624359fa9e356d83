import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# drawn layers that read well at this scale
colors = {
    (65, 20): 0x2e8b57,   # diffusion
    (66, 20): 0xd0342c,   # poly
    (67, 20): 0x8e44ad,   # li
    (68, 20): 0x1f5fbf,   # metal1
    (69, 20): 0xe69500,   # metal2
    (70, 20): 0x17a589,   # metal3
    (71, 20): 0x7f8c8d,   # metal4
    (66, 13): 0xa0522d,   # poly resistor ends
}
layout = view.cellview(0).layout()
view.clear_layers()
for (layer, datatype), color in colors.items():
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)

box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
