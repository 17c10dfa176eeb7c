# =============================================================================
# test_extblock.py                      EXTBlock added over rppd bodies
# =============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "extblock.py"

GATPOLY  = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)


def write_resistors(path):
    """Two rppd units as Magic writes them: body on PolyRes, heads on GatPoly."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("array")
    for x in (0.0, 1.48):
        cell.shapes(layout.layer(*POLYRES)).insert(db.DBox(x, 0, x + 1, 20))
        cell.shapes(layout.layer(*GATPOLY)).insert(db.DBox(x, -0.43, x + 1, 0))
        cell.shapes(layout.layer(*GATPOLY)).insert(db.DBox(x, 20, x + 1, 20.43))
    layout.write(str(path))


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)],
                          capture_output=True, text=True, timeout=60)


def test_block_encloses_resistors(tmp_path):
    path = tmp_path / "array.gds"
    write_resistors(path)
    result = run(path)
    assert result.returncode == 0, result.stderr

    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("array")
    block = db.Region(cell.shapes(layout.find_layer(*EXTBLOCK)))
    block.merge()
    # one piece, 0.18 um round both units, the 0.48 um gap closed
    assert block.count() == 1
    assert block.bbox() == db.Box(-180, -610, 2660, 20610)


def test_gds_without_resistors_fails(tmp_path):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(path))
    assert run(path).returncode != 0


def test_missing_gds_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0
