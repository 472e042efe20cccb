#!/usr/bin/env python3
"""Writes a PNG of a drawn cell from its GDS, with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args(argv)

    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(args.gds):
        print(f"error: no layout {args.gds}", file=sys.stderr)
        return 1
    if not os.path.isfile(layers):
        print(f"error: no layer properties {layers}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # the top cell must be the drawn one, not a stray device
    layout = view.active_cellview().layout()
    top = [cell.name for cell in layout.top_cells()]
    if len(top) != 1:
        print(f"error: {args.gds} has top cells {top}", file=sys.stderr)
        return 1

    view.save_image(args.png, args.width, args.height)
    if not os.path.getsize(args.png):
        print(f"error: empty image {args.png}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
