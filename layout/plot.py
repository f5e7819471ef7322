"""Writes a PNG of a drawn cell from its GDS (make layout-plot), for doc/."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# layers shown, with the metal stack thinned so the devices stay visible
SHOWN = ["1/0", "5/0", "31/0", "8/0", "10/0", "30/0", "50/0", "67/0", "36/0", "126/0", "128/0"]


def main(gds, png, width=1000, height=600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(TECH)
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
