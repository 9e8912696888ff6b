"""Writes a PNG of a drawn cell from its GDS, with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def write_picture(gds, out, width):
    gds = Path(gds)
    if not gds.is_file():
        sys.exit(f"picture: no layout at {gds}")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if not properties.is_file():
        sys.exit(f"picture: no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = max(200, round(width * box.height() / max(box.width(), 1e-9)))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(out), width, height)
    print(f"picture: {out}, {width} x {height} pixels of {box.width():.1f} x {box.height():.1f} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()
    write_picture(args.gds, args.out, args.width)


if __name__ == "__main__":
    main()
