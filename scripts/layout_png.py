#!/usr/bin/env python3
"""Render build/layout/theda_gm.gds to doc/theda_gm_layout.png (a generated file).

Run with $PYTHON_EXE, which has the klayout module, after `make layout`.
"""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/theda_gm.gds")
    parser.add_argument("--output", default="doc/theda_gm_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    layer_properties = os.path.join(
        pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.output, args.width, height)
    print(f"wrote {args.output} ({args.width} x {height} px)")


if __name__ == "__main__":
    main()
