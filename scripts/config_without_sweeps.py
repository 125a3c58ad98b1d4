#!/usr/bin/env python3
"""Copy a sign-off configuration without the rows that sweep a parameter"""

import re
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: config_without_sweeps.py CONFIG OUT")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    text = source.read_text()

    # Split at each table header and drop the [[spec]] tables that carry an `at`
    parts = re.split(r"(?m)^(?=\[)", text)
    kept = [part for part in parts if not (part.startswith("[[spec]]") and re.search(r"(?m)^at\s*=", part))]
    dropped = len(parts) - len(kept)
    if dropped == 0:
        sys.exit(f"config_without_sweeps: {source} has no row with `at`, so nothing was left out")

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("".join(kept))
    print(f"config_without_sweeps: wrote {target} without the {dropped} rows that sweep a parameter")


if __name__ == "__main__":
    main()
