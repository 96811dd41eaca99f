# Run as: klayout -zz -r layout/render_png.py -rd gds=GDS -rd png=PNG
import pya

WIDTH = 1400
LAYERS = [  # layer, datatype, fill colour, dither pattern
    (64, 20, 0x9be29b, 1), (65, 20, 0x2f9e44, 0), (65, 44, 0x5c940d, 0), (66, 20, 0xe03131, 0),
    (67, 20, 0xae3ec9, 2), (68, 20, 0x1c7ed6, 2), (69, 20, 0xf08c00, 3), (70, 20, 0x0b7285, 3),
    (71, 20, 0x7048e8, 5), (89, 44, 0x495057, 5),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
for layer, datatype, colour, dither in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = round(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(png, WIDTH, height)
print(f"{png}: {WIDTH} x {height}")
