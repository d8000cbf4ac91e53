"""Trim array picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Layers worth seeing at this scale
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (8, 2), (30, 2)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/trim_array.gds")
    parser.add_argument("-o", "--output", default="doc/trim_array.png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        sys.exit(f"picture: {args.gds} does not exist; run layout/trim_array.py first")
    if not PROPERTIES.is_file():
        sys.exit(f"picture: no layer properties at {PROPERTIES}")

    # Lay the tall array on its side to fit a page
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    top.transform(db.Trans(db.Trans.R90))

    # Show it with the kit's colours, and only the main layers
    view = lay.LayoutView()
    view.show_layout(layout, True)
    view.load_layer_props(str(PROPERTIES))
    for properties in view.each_layer():
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.max_hier()

    box = top.dbbox()
    height = round(args.width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image_with_options(args.output, args.width, height, 0, 0, 0,
                                 db.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 2), False)
    print(f"picture: wrote {args.output} from {args.gds} ({top.name}), {args.width} x {height} pixels")


if __name__ == "__main__":
    main()
