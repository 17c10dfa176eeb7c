#!/usr/bin/env python3
# =============================================================================
# render.py                         PNG of a GDS with the kit's layer colours
# =============================================================================

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(arguments):
    if len(arguments) != 4:
        print("usage: render.py LAYOUT.gds IMAGE.png WIDTH HEIGHT", file=sys.stderr)
        return 2
    layout, image, width, height = arguments
    view = lay.LayoutView()
    view.load_layout(layout)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, int(width), int(height))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
