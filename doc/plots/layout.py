#!/usr/bin/env python3
# Renders doc/plots/layout.png from the drawn cpf. Usage: $PYTHON_EXE doc/plots/layout.py [GDS [PNG]]

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cpf.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/layout.png"
if not os.path.isfile(gds):
    sys.exit("layout.py: %s is missing" % gds)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit("layout.py: %s is missing" % properties)

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the caps' TopMetal1 would hide the plates' outline, the fill layers only clutter
for node in view.each_layer():
    source = node.source
    if any(source.startswith(name) for name in ("126/0", "67/0", "63/", "51/", "52/", "40/")):
        node.visible = False

view.zoom_fit()
view.save_image(png, 900, 700)
print("layout.py: %s" % png)
