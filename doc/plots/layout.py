import sys

import klayout.db as db
import klayout.lay as lay

# fill colours of the drawn layers, lowest first
COLOURS = [
    ((64, 20), 0x808080),
    ((65, 20), 0x00cc66),
    ((65, 44), 0x99ff99),
    ((66, 20), 0xff3333),
    ((67, 20), 0xcc99ff),
    ((68, 20), 0x3366ff),
    ((69, 20), 0xff66cc),
    ((70, 20), 0x33cccc),
    ((89, 44), 0xffcc00),
    ((71, 20), 0x996633),
    ((72, 20), 0x666666),
]

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (number, datatype), colour in COLOURS:
    props = lay.LayerPropertiesNode()
    props.source = "%d/%d@1" % (number, datatype)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if number == 64 else 2
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(png, width, height)
