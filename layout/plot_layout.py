# ------------------------------------------------------------------
# plot_layout.py: PNG of a drawn cell from its GDS
# ------------------------------------------------------------------
"""usage: plot_layout.py LAYOUT.gds CELL OUT.png

Draws the cell with the kit's layer properties where they are found,
every layer otherwise.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH  = 900
HEIGHT = 700


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    layout, cell, out = sys.argv[1:]
    if not Path(layout).is_file():
        raise SystemExit(f"plot_layout: {layout} is missing")
    view = lay.LayoutView()
    index = view.load_layout(layout, True)
    names = [item.name for item in view.cellview(index).layout().each_cell()]
    if cell not in names:
        raise SystemExit(f"plot_layout: no cell {cell} in {layout}")
    view.select_cell(view.cellview(index).layout().cell(cell).cell_index(), index)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
