#!/usr/bin/env python3
"""Picture of a layout in the kit's colours"""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=700, help="width in pixels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        print(f"layout_png: no layout at {args.gds}", file=sys.stderr)
        return 2
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                              "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"layout_png: no layer properties at {properties}", file=sys.stderr)
        return 2

    # Draw every level of the hierarchy, fitted to the picture
    print(f"layout_png: drawing {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 1, 1, 0, box, False)
    print(f"layout_png: wrote {args.png}, {args.width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
