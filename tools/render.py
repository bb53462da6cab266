#!/usr/bin/env python3
"""python tools/render.py GDS PNG [WIDTH]: the GDS's top cell as a PNG, in the kit's KLayout layer colours."""
import os
import sys
from pathlib import Path

from bobtau.views.datasheet import DatasheetError, render


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python tools/render.py GDS PNG [WIDTH]", file=sys.stderr)
        return 2
    gds, png = Path(argv[0]), Path(argv[1])
    width = int(argv[2]) if len(argv) == 3 else 900
    colours = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not gds.is_file():
        print(f"render: {gds}: no such GDS file", file=sys.stderr)
        return 2
    if not colours.is_file():
        print(f"render: {colours}: the kit's layer colours are missing (is PDK_ROOT set?)", file=sys.stderr)
        return 2
    staged = png.with_name(f".{png.name}.partial.png")
    try:
        render(gds, staged, colours, width)
    except DatasheetError as error:
        print(f"render: {error}", file=sys.stderr)
        return 2
    staged.replace(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
