# ------------------------------------------------------------------
# extblock.py: generator step, EXTBlock over Magic's rppd cells
# ------------------------------------------------------------------
"""Magic writes its rppd cells without EXTBlock (111/0), which the
kit's decks need to see the resistor. Each such cell gets one box of
it over its whole extent, as the kit's own rppd cell has."""

import sys

import klayout.db as db

EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    layer = layout.layer(*EXTBLOCK)
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    for cell in cells:
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(cell.bbox())
    layout.write(path)
    print(f"{path}: EXTBlock over {len(cells)} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1])
