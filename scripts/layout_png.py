# Picture of a drawn layout, run as: klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG
import os

import pya

SIZE = 640
# Layers left out of the picture so that the devices under the capacitors stay visible
HIDDEN = {"TopMetal1.drawing", "TopVia1.drawing", "Vmim.drawing"}

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
iterator = view.begin_layers()
while not iterator.at_end():
    layer = iterator.current()
    if layer.name in HIDDEN or layer.source_layer in (126, 125, 129):
        layer.visible = False
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, SIZE, SIZE)
