import os
import sys

import klayout.lay as lay

# writes doc/ring_layout.png, the committed picture of build/gds/ring.gds
cell = sys.argv[1] if len(sys.argv) > 1 else "ring"
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

view = lay.LayoutView()
view.load_layout(f"build/gds/{cell}.gds")
view.load_layer_props(os.path.join(kit, "libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(f"doc/{cell}_layout.png", 900, 800)
