#!/usr/bin/env python3
"""Picture of a drawn cell: reads the GDS that Magic wrote from build/layout (make layout_png)
and saves a PNG with the kit's KLayout layer colours. Needs the klayout Python module.

    python3 layout/plot.py build/layout/korvane_tia.gds doc/korvane_tia_layout.png
"""
import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 880, 1120  # pixels; the cell is about 0.8 times as wide as it is tall


def main(gds, png):
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    if not os.path.getsize(png):
        raise SystemExit(f"{png}: empty picture")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2]))
