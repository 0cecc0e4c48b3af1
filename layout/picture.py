"""Renders a GDS with the kit's layer colours into a PNG."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

WIDTH = 900  # pixels


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        raise SystemExit(f"picture: there is no {args.gds}")
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(str(colours))
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2, 2)
    height = round(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(args.png, WIDTH, height)
    print(f"picture: {args.png}, {WIDTH} x {height} pixels")


if __name__ == "__main__":
    main()
