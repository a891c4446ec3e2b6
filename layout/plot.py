import os

import pya

gds = globals().get("gds", "build/layout/tia.gds")
png = globals().get("png", "doc/tia_layout.png")
width = int(globals().get("width", "400"))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# implants, markers and cut layers only clutter a picture this small
hidden = {(93, 44), (94, 20), (95, 20), (86, 20), (125, 44), (235, 4), (81, 4), (66, 13),
          (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

box = view.active_cellview().cell.dbbox()
height = round(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, width, height)
