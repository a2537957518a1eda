import os
import sys

import klayout.lay as lay

# writes doc/CELL_layout.png, the committed picture of build/gds/CELL.gds (run by hand after make layout):
# $PYTHON_EXE layout/plot.py ring, and $PYTHON_EXE layout/plot.py bandbank 1100 560
cell = sys.argv[1] if len(sys.argv) > 1 else "ring"
size = [int(value) for value in sys.argv[2:4]] or [760, 760]
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
shown = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

view = lay.LayoutView()
view.load_layout(f"build/gds/{cell}.gds")
view.load_layer_props(os.path.join(kit, "libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")

# outlines only, on the layers that show the floorplan, so the picture stays small
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    properties.dither_pattern = 1
    properties.width = 1
    view.set_layer_properties(layers, properties)
    layers.next()

view.zoom_fit()
view.save_image(f"doc/{cell}_layout.png", *size)
