# Usage: klayout -zz -r tools/layout_png.py -rd gds=GDS -rd png=PNG
import pya

LAYERS = [
    ("64/20", "#b0e0b0", "nwell"),
    ("66/20", "#d04040", "poly"),
    ("65/20", "#40a040", "diff"),
    ("67/20", "#9060c0", "li1"),
    ("68/20", "#3060d0", "met1"),
    ("69/20", "#d0a020", "met2"),
    ("70/20", "#20a0a0", "met3"),
    ("71/20", "#a04080", "met4"),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
for source, colour, name in LAYERS:
    layer = pya.LayerPropertiesNode()
    layer.source = source
    layer.name = name
    layer.fill_color = int(colour[1:], 16)
    layer.frame_color = int(colour[1:], 16)
    layer.dither_pattern = 5
    view.insert_layer(view.end_layers(), layer)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 900)
