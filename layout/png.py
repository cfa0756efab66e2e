import os
import pya

gds = os.environ.get("GDS", "build/layout/sampler.gds")
png = os.environ.get("PNG", "doc/layout.png")
width = int(os.environ.get("PNG_WIDTH", "1000"))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()

# drawing layers of interest and their colours
layers = {
    (64, 18): ("#b0b0ff", 0),   # deep n-well
    (64, 20): ("#c8c8c8", 0),   # n-well
    (65, 20): ("#40c040", 1),   # diffusion
    (66, 20): ("#e04040", 1),   # poly
    (67, 20): ("#a060ff", 1),   # li
    (68, 20): ("#4080ff", 1),   # metal1
    (69, 20): ("#ff60c0", 1),   # metal2
    (70, 20): ("#40c0c0", 1),   # metal3
    (71, 20): ("#ffa040", 1),   # metal4
    (72, 20): ("#808000", 1),   # metal5
    (89, 44): ("#303030", 1),   # capm
}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    key = (node.source_layer, node.source_datatype)
    if key in layers:
        colour, pattern = layers[key]
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 2 + pattern
        node.visible = True
    else:
        node.visible = False
    iterator.next()

view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, width, height)
