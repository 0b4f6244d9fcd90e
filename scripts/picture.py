import os
import sys

import pya

WIDTH, HEIGHT = 1600, 900


def fail(message):
    print(f"picture: {message}", file=sys.stderr)
    sys.exit(1)


def variable(name):
    value = globals().get(name)
    if not value:
        fail(f"no -rd {name}=... given")
    return str(value)


gds = variable("gds")
png = variable("png")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")
for path in (gds, properties):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, False)
layout = view.cellview(0).layout()
if len(layout.top_cells()) != 1:
    fail(f"{gds}: {len(layout.top_cells())} top cells, not one")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    fail(f"KLayout wrote no {png}")
