# LOGBIR core layout view

import pya

# Show the drawn layers that tell the units and wiring apart
LAYERS = [
    ("dnwell", 64, 18, 0xc0c0c0, 3),
    ("nwell", 64, 20, 0x4080ff, 3),
    ("diff", 65, 20, 0x20c020, 0),
    ("tap", 65, 44, 0x208020, 0),
    ("poly", 66, 20, 0xff4040, 0),
    ("li1", 67, 20, 0xb080ff, 1),
    ("met1", 68, 20, 0x2060ff, 2),
    ("met2", 69, 20, 0xe08020, 2),
    ("met3", 70, 20, 0x20b0b0, 2),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for name, layer, datatype, colour, pattern in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = "%d/%d" % (layer, datatype)
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
print("view: writing " + png)
view.save_image_with_options(png, 900, 840, 0, 1, 0, pya.DBox(), False)
