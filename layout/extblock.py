"""EXTBlock and pSD for the rppd resistors that Magic writes.

Magic drops the EXTBlock layer (111/0) of rppd from its GDS, and the pSD over the resistor
body, and without them the resistor is no device. This adds one EXTBlock box over the resistor
poly of every rppd cell, body and heads, grown by 0.18 um like the PDK's own PCell, fills the
inside of the cell's guard ring with pSD (a separate pSD strip would stand too near the ring's
pSD and the EXTBlock), and rewrites the file in place.
"""
import sys

import klayout.db as db

GROW = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    block = layout.layer(111, 0)
    implant = layout.layer(14, 0)
    resistor = layout.layer(128, 0)
    poly = layout.layer(5, 0)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = db.Region(cell.shapes(resistor))
        if body.is_empty():
            raise SystemExit(f"extblock: {path}: {cell.name} has no resistor poly (128/0)")
        heads = db.Region(cell.shapes(poly)).interacting(body.sized(1))
        area = (body + heads).bbox().enlarged(round(GROW / layout.dbu))
        cell.shapes(block).clear()
        cell.shapes(block).insert(area)
        ring = db.Region(cell.shapes(implant))
        if ring.is_empty():
            raise SystemExit(f"extblock: {path}: {cell.name} has no guard ring pSD (14/0)")
        cell.shapes(implant).insert(ring.bbox())
        count += 1
    layout.write(path)
    return count


def main(paths):
    if not paths:
        raise SystemExit("usage: extblock.py FILE.gds ...")
    for path in paths:
        print(f"extblock: {path}: {add_extblock(path)} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1:])
