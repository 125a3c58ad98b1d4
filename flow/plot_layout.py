#!/usr/bin/env python3
# Routed hortune_sar image

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "orfs" / "results" / "sky130hd" / "hortune_sar" / "base" / "6_final.gds"
IMAGE = ROOT / "doc" / "flow_layout.png"
SIZE_LIMIT = 200_000
HIDDEN = {(81, 4), (235, 4)}


def main():
    parser = argparse.ArgumentParser(description="Draw the routed hortune_sar GDS into a PNG.")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=IMAGE)
    parser.add_argument("--pixels", type=int, default=600)
    args = parser.parse_args()

    try:
        import klayout.lay as lay
    except ImportError:
        sys.exit("plot_layout: the klayout module is missing, run this with $PYTHON_EXE")
    if not args.gds.is_file():
        sys.exit(f"plot_layout: missing {args.gds}, run flow/run_flow.py first")
    layer_file = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd" / "sky130hd.lyp"
    if not layer_file.is_file():
        sys.exit(f"plot_layout: missing {layer_file}")

    # Load the layout with the platform's layer colours
    print(f"plot_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layer_file))
    view.max_hier()

    # Hide the cell outlines, which cover the routing at this scale
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            hidden = properties.dup()
            hidden.visible = False
            view.set_layer_properties(layers, hidden)
        layers.next()
    view.zoom_fit()

    # Write the image and hold it under the size limit
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.pixels, args.pixels)
    size = args.out.stat().st_size
    if size > SIZE_LIMIT:
        sys.exit(f"plot_layout: {args.out} is {size} bytes, over {SIZE_LIMIT}; use fewer --pixels")
    print(f"plot_layout: generated {args.out} ({args.pixels} px, {size} bytes)")


if __name__ == "__main__":
    main()
