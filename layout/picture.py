"""Draws a PNG of a GDS with the kit's layer colours.

    python layout/picture.py build/gds/charge_amplifier.gds doc/charge_amplifier_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1000, 560


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(*sys.argv[1:3])
