# EXTBlock over the rppd units

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Grow the block 20 nm past pSD, as the kit's own rppd cell draws it
GROW_NM = 20


def main(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"extblock: {path} has {len(tops)} top cells, expected one")
    top = tops[0]

    # Find the implant of each resistor body
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        print(f"extblock: {path} has no rppd, nothing to add")
        return
    block = psd.interacting(bodies).sized(GROW_NM)

    # Keep what the kit's cells already carry
    existing = db.Region(top.begin_shapes_rec(layout.layer(*EXTBLOCK)))
    added = (block - existing).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(added)
    layout.write(path)
    print(f"extblock: {path}: {bodies.count()} resistor bodies, EXTBlock added over {added.area() / 1e6:.1f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    main(sys.argv[1])
