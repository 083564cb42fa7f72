# Picture of the drawn ota: klayout -zz -r tools/ota_picture.py -rd gds=build/gds/ota.gds -rd out=doc/ota_layout.png
import os

import pya

PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
# Fill and text layers only clutter a picture this small
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0), (24, 0), (111, 0), (28, 0), (32, 0)}

view = pya.LayoutView()
view.load_layout(gds, PROPERTIES, True)
view.max_hier()
for entry in view.each_layer():
    info = entry.source_layer, entry.source_datatype
    entry.visible = info not in HIDDEN and entry.source_datatype in (0,)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(out, 900, 1020)
print("wrote", out)
