"""Adds the EXTBlock layer (111/0) over the body of every rppd in a GDS, in place.

Magic's IHP generator draws an rppd's salicide block but writes no EXTBlock, without which the
extraction sees no resistor. The body is the salicide block's shape in each rppd cell, so that
shape is copied to EXTBlock. Prints how many bodies were marked.
Usage: $PYTHON_EXE layout/extblock.py FILE.gds
"""
import sys

import klayout.db as db

SALICIDE_BLOCK = (28, 0)
EXT_BLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    block = layout.find_layer(*SALICIDE_BLOCK)
    count = 0
    if block is not None:
        marker = layout.layer(*EXT_BLOCK)
        for cell in layout.each_cell():
            if not cell.name.startswith("rppd") or not cell.shapes(marker).is_empty():
                continue
            for shape in cell.shapes(block).each():
                cell.shapes(marker).insert(shape.polygon)
                count += 1
    # a file with no rppd is left as Magic wrote it
    if count:
        layout.write(path)
    print(f"{path}: {count} rppd bodies marked")


if __name__ == "__main__":
    main(sys.argv[1])
