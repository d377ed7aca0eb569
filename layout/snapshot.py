# klayout -zz -rd gds=build/gds/integrators.gds -rd png=doc/integrators_layout.png -r layout/snapshot.py
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))

# text layers and the kit's recognition layers only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (63, 51, 52, 40) or layer.source_datatype == 25:
        layer.visible = False
view.zoom_fit()
view.save_image(png, 1000, 800)
