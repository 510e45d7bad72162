# render.py -- KLayout batch script: one PNG per cell GDS, for the datasheets.
#   klayout -b -r char/render.py -rd out=DIR -rd cells="a.gds b.gds ..."
# Colours from the PDK's layer properties (read in place).  Build output only.
import os
import pya

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
for gds in cells.split():
    name = os.path.splitext(os.path.basename(gds))[0]
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(os.path.join(out, name + ".png"), 900, 300)
    print("rendered", name)
