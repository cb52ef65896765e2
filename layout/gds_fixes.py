# ------------------------------------------------------------------
# gds_fixes.py: generator step, EXTBlock over every rppd body
# ------------------------------------------------------------------
"""Magic writes rppd without the EXTBlock layer that the kit's own cell
carries. Every PolyRes body under pSD and outside nSD gets EXTBlock over
its poly heads (grown by 0.18 um, as in the kit's cell) and SalBlock.
The file is rewritten in place.

usage: python3 gds_fixes.py LAYOUT.gds
"""
import sys

import klayout.db as db

GATPOLY  = (5, 0)
NSD      = (7, 0)
PSD      = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)
MARGIN   = 0.18


def region(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer)))


def fix_cell(layout, cell):
    bodies = region(layout, cell, POLYRES) & region(layout, cell, PSD)
    bodies -= region(layout, cell, NSD)
    if bodies.is_empty():
        return 0
    margin = int(round(MARGIN / layout.dbu))
    heads = region(layout, cell, GATPOLY).interacting(bodies)
    blocks = region(layout, cell, SALBLOCK).interacting(bodies)
    cover = db.Region()
    for body in bodies.merged().each():
        piece = db.Region(body)
        grown = (heads.interacting(piece) + piece).sized(margin)
        grown += blocks.interacting(piece)
        cover += db.Region(grown.bbox())
    target = cell.shapes(layout.layer(*EXTBLOCK))
    missing = cover.merged() - db.Region(target)
    target.insert(missing)
    return missing.count()


def main():
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    added = sum(fix_cell(layout, cell) for cell in layout.each_cell())
    layout.write(path)
    print(f"{path}: {added} EXTBlock shapes added")


if __name__ == "__main__":
    main()
