#!/usr/bin/env python3
"""Picture of a built layout, drawn with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="built GDS")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)

    gds = Path(args.gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        print(f"layout_png: {gds} is missing or empty", file=sys.stderr)
        return 1
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    props = pdk / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not props.is_file():
        print(f"layout_png: no layer properties at {props}", file=sys.stderr)
        return 1

    # Draw every level of the hierarchy on a white ground
    print(f"layout_png: drawing {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"layout_png: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
