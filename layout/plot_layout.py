#!/usr/bin/env python3
"""Picture of a GDS file through the KLayout Python module, with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(arguments.width * box.height() / box.width())
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()
