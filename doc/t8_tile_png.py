# t8_tile layout picture
# Run as: klayout -zz -r doc/t8_tile_png.py -rd gds=build/layout/t8_tile.gds -rd png=doc/t8_tile.png

import pya

COLOURS = {
    (64, 20): 0x8080ff, (65, 20): 0x00c000, (65, 44): 0x00a0a0, (66, 20): 0xff0000,
    (66, 44): 0x202020, (67, 20): 0xc080ff, (67, 44): 0x404040, (68, 20): 0x0060ff,
    (68, 44): 0x606060, (69, 20): 0xff60c0,
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    key = (info.layer, info.datatype)
    if key not in COLOURS:
        continue
    node = pya.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@1"
    node.fill_color = COLOURS[key]
    node.frame_color = COLOURS[key]
    node.dither_pattern = 1 if key in ((64, 20), (69, 20)) else 0
    node.transparent = key != (66, 44)
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()

# draw the picture
view.save_image(png, 1000, 380)
print(f"wrote {png}")
