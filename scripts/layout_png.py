# Generates doc/img/CELL.png from build/gds/CELL.gds (make layout-png); the images are generated files
import os
import sys

import pya

CELLS = ("lna_input_stage", "lna_output_stage")
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = {1, 5, 8, 10, 30, 50, 67, 126, 36, 128, 51}

for cell in CELLS:
    gds = f"build/gds/{cell}.gds"
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: not found; run make layout first")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(TECH)
    view.max_hier()
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = node.source_layer in SHOWN and node.source_datatype in (0, 25)
        properties.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(f"doc/img/{cell}.png", 800, 760)
    print(f"doc/img/{cell}.png")
