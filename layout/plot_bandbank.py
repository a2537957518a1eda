# writes doc/bandbank_layout.png (committed) from build/gds/bandbank.gds
import os

import klayout.lay as lay

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
view.load_layout("build/gds/bandbank.gds", True)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# diffusion, poly and the four metals carry the picture; fill, implants and markers only clutter it
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (8, 2), (10, 2), (30, 2), (50, 2)}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(node, props)
    node.next()

view.save_image("doc/bandbank_layout.png", 1100, 560)
