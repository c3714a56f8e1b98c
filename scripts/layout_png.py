#!/usr/bin/env python3
"""Render a drawn cell to a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=500)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args(argv)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (args.gds, layers):
        if not os.path.isfile(path):
            print(f"layout_png: missing {path}", file=sys.stderr)
            return 1

    print(f"layout_png: drawing {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"layout_png: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
