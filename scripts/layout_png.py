#!/usr/bin/env python3
"""PNG of a GDS cell with the kit's layer colours, for the datasheet."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=560)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"error: {args.gds}: no such layout", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
