# Layout picture for the documentation
import os

import pya

source = os.environ.get("LAYOUT_GDS", "build/gds/gumtik_cmp.gds")
target = os.environ.get("LAYOUT_PNG", "doc/gumtik_cmp_layout.png")
layers = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

view.zoom_fit()
view.save_image(target, 900, 900)
print(f"wrote {target}: {os.path.getsize(target) // 1024} kB")
