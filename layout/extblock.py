#!/usr/bin/env python3
"""Adds EXTBlock (111/0) over every rppd that Magic wrote, since Magic leaves the layer out."""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    for cell in resistors:
        shapes = cell.shapes(psd) if psd is not None else None
        if shapes is None or shapes.is_empty():
            sys.exit(f"extblock: {cell.name} has no pSD to copy")
        cell.shapes(extblock).insert(db.Region(shapes).merged())
    layout.write(path)
    print(f"extblock: {len(resistors)} rppd cell(s) in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    main(sys.argv[1])
