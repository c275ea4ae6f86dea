#!/usr/bin/env python3
"""Picture of the drawn op-amp for the datasheet, from its GDS."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# device and routing layers worth seeing; fill, markers and text are left out
SHOWN = {(1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0),
         (31, 0), (36, 0), (49, 0), (50, 0), (67, 0), (126, 0), (128, 0)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "gds" / "opamp.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "opamp_layout.png"))
    args = parser.parse_args(argv)

    if not Path(args.gds).is_file():
        sys.exit(f"plot: {args.gds} does not exist; run make layout first")
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not properties.is_file():
        sys.exit(f"plot: no layer properties at {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.out, 900, 900)
    print(f"plot: wrote {args.out}")


if __name__ == "__main__":
    main()
