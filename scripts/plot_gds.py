#!/usr/bin/env python3
# Layout image from a GDS

import argparse
import sys
from pathlib import Path

SIZE_LIMIT = 200_000


def layer_pair(text):
    layer, datatype = text.split("/")
    return int(layer), int(datatype)


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS into a PNG with KLayout.")
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--layers", type=Path, required=True, help="KLayout layer properties (.lyp)")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--hide", type=layer_pair, nargs="*", default=[], help="layers to hide, as LAYER/DATATYPE")
    args = parser.parse_args()

    try:
        import klayout.lay as lay
    except ImportError:
        sys.exit("plot_gds: the klayout module is missing, run this with $PYTHON_EXE")
    for path in (args.gds, args.layers):
        if not path.is_file():
            sys.exit(f"plot_gds: missing {path}")

    # Load the layout with the given layer colours
    print(f"plot_gds: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(args.layers))
    view.max_hier()

    # Hide layers that cover the drawing at this scale, such as cell outlines
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if (properties.source_layer, properties.source_datatype) in args.hide:
            hidden = properties.dup()
            hidden.visible = False
            view.set_layer_properties(layers, hidden)
        layers.next()

    # Keep the aspect of the top cell
    cell = view.active_cellview().cell
    box = cell.bbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(cell.dbbox())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.width, height)
    size = args.out.stat().st_size
    if size > SIZE_LIMIT:
        sys.exit(f"plot_gds: {args.out} is {size} bytes, over {SIZE_LIMIT}; use a smaller --width")
    print(f"plot_gds: generated {args.out} ({args.width} x {height} px, {size} bytes)")


if __name__ == "__main__":
    main()
