#!/usr/bin/env python3
"""Render a drawn block's GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_png: the klayout module is missing; run with $PYTHON_EXE")

# metals and their vias stay, wells and implants would hide the devices
SHOWN = {"nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "licon1.drawing", "li1.drawing",
         "mcon.drawing", "met1.drawing", "via.drawing", "met2.drawing", "via2.drawing", "met3.drawing",
         "capm.drawing", "via3.drawing", "met4.drawing"}


def render(gds, png, width):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not pdk.exists():
        sys.exit(f"layout_png: no layer properties at {pdk}")
    if not Path(gds).exists():
        sys.exit(f"layout_png: no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(pdk))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.source_name.split("@")[0].strip() in SHOWN or any(
            name in layer.name for name in SHOWN)
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width)


if __name__ == "__main__":
    main()
