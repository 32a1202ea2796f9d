import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# drawing layers only, so implants and markers do not hide the wiring
layers = {
    (65, 20): ("#7f7f7f", 4),   # diff
    (65, 44): ("#7f7f7f", 4),   # tap
    (66, 20): ("#d03030", 5),   # poly
    (67, 20): ("#5050c0", 7),   # li1
    (68, 20): ("#3080ff", 9),   # met1
    (69, 20): ("#c040c0", 9),   # met2
    (70, 20): ("#30a030", 9),   # met3
    (71, 20): ("#e0a000", 9),   # met4
    (89, 44): ("#a05000", 10),  # capm
}
view.clear_layers()
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    style = layers.get((info.layer, info.datatype))
    if style is None:
        continue
    node = lay.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@1"
    node.fill_color = node.frame_color = 0xff000000 | int(style[0][1:], 16)
    node.dither_pattern = style[1]
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
view.save_image_with_options(png, 900, 900, 1, 1, 0, db.DBox(), False)
