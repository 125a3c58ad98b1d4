#!/usr/bin/env python3
# Pin places of drawn blocks, for the hortune_analog layout script

import argparse
import sys
from pathlib import Path

# Label layers that Magic writes, by GDS layer and datatype
LABEL_LAYERS = {(68, 5): "metal1", (69, 5): "metal2", (70, 5): "metal3", (71, 5): "metal4", (72, 5): "metal5"}


def main():
    parser = argparse.ArgumentParser(description="Write the top cell's bounding box and port labels of each GDS as Tcl.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("gds", type=Path, nargs="+")
    args = parser.parse_args()

    try:
        import klayout.db as db
    except ImportError:
        sys.exit("read_pins: the klayout module is missing, run this with $PYTHON_EXE")

    lines = ["# Written by scripts/read_pins.py from the drawn blocks; do not edit"]
    for path in args.gds:
        if not path.is_file():
            sys.exit(f"read_pins: missing {path}")
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        box = top.bbox()
        dbu = layout.dbu
        lines.append(f"set block_box({top.name}) {{{box.left * dbu:.3f} {box.bottom * dbu:.3f} "
                     f"{box.right * dbu:.3f} {box.top * dbu:.3f}}}")

        # Read the labels of the top cell alone
        found = 0
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            layer = LABEL_LAYERS.get((info.layer, info.datatype))
            if layer is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    lines.append(f"set block_pin({top.name},{text.string}) "
                                 f"{{{text.x * dbu:.3f} {text.y * dbu:.3f} {layer}}}")
                    found += 1
        if not found:
            sys.exit(f"read_pins: no port labels in the top cell of {path}")
        print(f"read_pins: {top.name}, {found} labels, box {box.width() * dbu:.1f} x {box.height() * dbu:.1f} um")

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
