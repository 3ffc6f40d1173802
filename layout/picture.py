#!/usr/bin/env python3
"""PNG of a drawn cell with the kit's layer colours: python3 layout/picture.py GDS PNG [WIDTH]."""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    source, target = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

    view = lay.LayoutView()
    view.load_layout(source)
    view.load_layer_props(str(properties))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(target, width, height)


if __name__ == "__main__":
    main()
