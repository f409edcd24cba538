# Layout pictures
# Generates doc/CELL_layout.png from build/layout/CELL.gds (make layout-png runs it for each drawn
# block; klayout -rd cell=CELL passes the cell's name).
import os
import pya

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CELL = cell                     # noqa: F821 (set by klayout -rd cell=CELL)
GDS = os.path.join(ROOT, "build", "layout", CELL + ".gds")
PNG = os.path.join(ROOT, "doc", CELL + "_layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# hide markers and implants that cover the devices
hidden = {(14, 0), (31, 0), (51, 0), (63, 0), (40, 0), (8, 2), (30, 2), (134, 2), (36, 0), (129, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

# save a small picture of the whole cell
view.zoom_fit()
view.save_image(PNG, 700, 900)
print("wrote", os.path.normpath(PNG), os.path.getsize(PNG), "bytes")
