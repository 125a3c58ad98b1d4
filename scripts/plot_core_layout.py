#!/usr/bin/env python3
# Drawn core image

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "hortune_core.gds"
IMAGE = ROOT / "doc" / "plots" / "core_layout.png"
SIZE_LIMIT = 200_000


def main():
    parser = argparse.ArgumentParser(description="Draw the hortune_core GDS into a PNG.")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=IMAGE)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    try:
        import klayout.lay as lay
    except ImportError:
        sys.exit("plot_core_layout: the klayout module is missing, run this with $PYTHON_EXE")
    if not args.gds.is_file():
        sys.exit(f"plot_core_layout: missing {args.gds}, run make layout-gds first")
    layer_file = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not layer_file.is_file():
        sys.exit(f"plot_core_layout: missing {layer_file}")

    # Load the layout with the kit's layer colours
    print(f"plot_core_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layer_file))
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect of the core, 402 by 263 um
    box = view.active_cellview().cell.bbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(view.active_cellview().cell.dbbox())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.width, height)
    size = args.out.stat().st_size
    if size > SIZE_LIMIT:
        sys.exit(f"plot_core_layout: {args.out} is {size} bytes, over {SIZE_LIMIT}; use a smaller --width")
    print(f"plot_core_layout: generated {args.out} ({args.width} x {height} px, {size} bytes)")


if __name__ == "__main__":
    main()
