#!/usr/bin/env python3
"""A PNG of a GDS with the kit's layer colours."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # text and marker layers only clutter a picture of this size
    for layer in view.each_layer():
        if layer.source_layer in (63, 51, 52) or layer.source_datatype == 25:
            layer.visible = False
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    height = round(arguments.width * box.height() / box.width())
    view.resize(arguments.width, height)
    view.zoom_box(box)
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()
