#!/usr/bin/env python3
import os
import sys

import klayout.db as db

NSD = (7, 0)
PSD = (14, 0)
GATPOLY = (5, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# the kit's rppd PCell draws EXTBlock over its SalBlock and its pSD heads
EXTBLOCK_REACH = 0.2
# as Magic merges EXTBlock, to keep EXTB.b (0.31 um space)
EXTBLOCK_CLOSE = 0.155


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def rhigh_bodies(layout, cell):
    # flattened, an rhigh looks like an rppd: only a generator cell named rhigh_* tells them apart
    bodies = db.Region()
    index = layout.find_layer(*POLYRES)
    if index is None:
        return bodies
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.cell().name.startswith("rhigh"):
            bodies.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return bodies.merged()


def finish(layout, cell):
    dbu = layout.dbu
    psd = region(layout, cell, PSD)
    salblock = region(layout, cell, SALBLOCK)
    bodies = region(layout, cell, POLYRES) & salblock & psd
    if bodies.is_empty():
        return 0

    poly = (region(layout, cell, GATPOLY) + region(layout, cell, POLYRES)).merged()
    resistors = poly.interacting(bodies)
    reach = resistors.sized(round(EXTBLOCK_REACH / dbu))
    marker = ((psd + salblock) & reach).merged()
    close = round(EXTBLOCK_CLOSE / dbu)
    marker = marker.sized(close).sized(-close)
    # only what is missing, so that a second run leaves the file as it was
    cell.shapes(layout.layer(*EXTBLOCK)).insert(marker - region(layout, cell, EXTBLOCK))

    rhigh = rhigh_bodies(layout, cell)
    if not rhigh.is_empty():
        nsd = psd & poly.interacting(rhigh).sized(round(EXTBLOCK_REACH / dbu))
        cell.shapes(layout.layer(*NSD)).insert(nsd - region(layout, cell, NSD))
    return bodies.count()


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: finish_gds.py FILE.gds")
    path = argv[1]
    if not os.path.isfile(path):
        sys.exit(f"finish_gds: no such file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"finish_gds: cannot read {path}: {error}")
    tops = layout.top_cells()
    if not tops:
        sys.exit(f"finish_gds: {path} has no top cell")

    for top in tops:
        count = finish(layout, top)
        print(f"finish_gds: {top.name}: EXTBlock over {count} resistor bodies")

    # write beside the original and rename, so a failed write leaves the file whole
    scratch = path + ".tmp"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(scratch, options)
    os.replace(scratch, path)


if __name__ == "__main__":
    main(sys.argv)
