# ------------------------------------------------------------------
# test_gds_fixes.py: EXTBlock step over the drawn resistors
# ------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

ROOT       = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# One rppd as Magic writes it (PolyRes body under pSD, poly heads at both
# ends), and one nSD-covered body that is no rppd, in one cell.
MAKE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("top")
def box(layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))
box((128, 0), 0, 0, 2000, 3000)
box((14, 0), -200, -700, 2200, 3700)
box((5, 0), 0, -500, 2000, 0)
box((5, 0), 0, 3000, 2000, 3500)
box((128, 0), 10000, 0, 12000, 3000)
box((7, 0), 9800, -200, 12200, 3200)
layout.write(sys.argv[1])
"""

READ = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.top_cell()
for shape in cell.shapes(layout.layer(111, 0)).each():
    box = shape.bbox()
    print(box.left, box.bottom, box.right, box.top)
"""


def run(*arguments):
    return subprocess.run([PYTHON_EXE, *arguments], capture_output=True, text=True)


@pytest.fixture
def layout_file(tmp_path):
    path = tmp_path / "cell.gds"
    assert run("-c", MAKE, str(path)).returncode == 0
    return path


def test_extblock_covers_each_rppd_and_its_heads(layout_file):
    result = run(str(ROOT / "layout" / "gds_fixes.py"), str(layout_file))
    assert result.returncode == 0 and "1 EXTBlock shapes added" in result.stdout
    boxes = [tuple(map(int, line.split())) for line in run("-c", READ, str(layout_file)).stdout.split("\n") if line]
    assert boxes == [(-180, -680, 2180, 3680)]


def test_extblock_step_adds_nothing_twice(layout_file):
    run(str(ROOT / "layout" / "gds_fixes.py"), str(layout_file))
    again = run(str(ROOT / "layout" / "gds_fixes.py"), str(layout_file))
    assert again.returncode == 0 and "0 EXTBlock shapes added" in again.stdout


def test_extblock_step_fails_without_its_layout(tmp_path):
    assert run(str(ROOT / "layout" / "gds_fixes.py"), str(tmp_path / "missing.gds")).returncode != 0
    assert run(str(ROOT / "layout" / "gds_fixes.py")).returncode != 0
