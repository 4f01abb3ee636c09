# ------------------------------------------------------------------------------
# picture.py   Plot of the drawn core for the documents
# ------------------------------------------------------------------------------

import pya

GDS = "build/layout/rusqa_core.gds"
PNG = "doc/layout_core.png"

# layer, datatype, colour, dither pattern
STYLES = [
    (1, 0,   "#30a030", 5),     # Activ
    (5, 0,   "#c03030", 5),     # GatPoly
    (8, 0,   "#3050d0", 9),     # Metal1
    (10, 0,  "#d0a020", 9),     # Metal2
    (30, 0,  "#20a0a0", 9),     # Metal3
    (50, 0,  "#a030c0", 9),     # Metal4
    (67, 0,  "#e06010", 9),     # Metal5
    (36, 0,  "#808080", 2),     # MIM
    (126, 0, "#606060", 10),    # TopMetal1
]

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.clear_layers()
for number, datatype, colour, pattern in STYLES:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = node.frame_color = int(colour[1:], 16)
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(PNG, 1100, 760, 0, 0, 0, pya.DBox(), False)
print(f"wrote {PNG}")
