# =============================================================================
# test_kit_rules.py                     Kit-rules script on small layouts
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "kit_rules.py"

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
TOPMETAL2 = (134, 0)


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def write_gds(path, boxes, top="top"):
    """Boxes as (layer, x1, y1, x2, y2) in um, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path, top="top"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    match = re.search(rf"^{name} = ([-0-9.eE+]+)$", output, re.MULTILINE)
    assert match, f"no {name} in:\n{output}"
    return float(match.group(1))


def tie(x, y):
    """A 1 um square substrate tie at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


# -----------------------------------------------------------------------------
# Clean layout
# -----------------------------------------------------------------------------

def clean_boxes():
    boxes = tie(0, 0)
    boxes += [(ACTIV, 10, 0, 12, 2)]                                   # N+ near the tie
    boxes += [(NWELL, 40, -5, 80, 20), (ACTIV, 45, 0, 47, 2)]          # N+ in a well
    boxes += [(METAL1, 0, 10, 5, 10.5), (METAL1, 0, 10.75, 5, 10.95)]  # 0.25 um apart
    boxes += [(METAL2, 0, 20, 5, 20.5), (METAL2, 0, 20.75, 5, 20.95)]  # 0.25 um apart
    return boxes


def test_clean_layout_passes(tmp_path):
    code, output = run(write_gds(tmp_path / "clean.gds", clean_boxes()))
    assert code == 0, output
    distance = figure(output, "lu_b_distance_um")
    # farthest corner of the N+ area (12, 2) from the tie corner (1, 1)
    assert distance == pytest.approx((11 ** 2 + 1 ** 2) ** 0.5, rel=0.01)
    assert figure(output, "metal1_e_space_um") == pytest.approx(0.25, abs=0.002)
    assert figure(output, "metal2_e_space_um") == pytest.approx(0.25, abs=0.002)
    assert "kit_rules: pass" in output


# -----------------------------------------------------------------------------
# Each rule broken by a known amount
# -----------------------------------------------------------------------------

def test_latchup_distance(tmp_path):
    boxes = tie(0, 0) + [(ACTIV, 30, 0, 31, 1)]
    code, output = run(write_gds(tmp_path / "far.gds", boxes))
    assert code == 1, output
    assert figure(output, "lu_b_distance_um") == pytest.approx(30.0, rel=0.01)
    assert "LU.b: N+ active at (30.00, 0.00)" in output


def test_latchup_without_tie(tmp_path):
    code, output = run(write_gds(tmp_path / "untied.gds", [(ACTIV, 0, 0, 2, 2)]))
    assert code == 1, output
    assert figure(output, "lu_b_tie_count") == 0


def test_tie_inside_well_does_not_count(tmp_path):
    boxes = tie(0, 0) + [(NWELL, -2, -2, 3, 3), (ACTIV, 10, 0, 12, 2)]
    code, output = run(write_gds(tmp_path / "welltie.gds", boxes))
    assert code == 1, output


@pytest.mark.parametrize("layer, name, width, space, rule", [
    (METAL1, "metal1_e", 0.5, 0.11, "M1.e"),
    (METAL2, "metal2_e", 0.5, 0.12, "M2.e"),
])
def test_wide_line_space(tmp_path, layer, name, width, space, rule):
    boxes = [(layer, 0, 0, 5, width), (layer, 0, width + space, 5, width + space + 0.2)]
    code, output = run(write_gds(tmp_path / "wide.gds", boxes))
    assert code == 1, output
    assert figure(output, f"{name}_space_um") == pytest.approx(space, abs=0.002)
    assert f"{rule}: space {space:.3f} um" in output


def test_short_run_is_exempt(tmp_path):
    boxes = [(METAL1, 0, 0, 0.8, 0.5), (METAL1, 0, 0.61, 0.8, 0.81)]
    code, output = run(write_gds(tmp_path / "short.gds", boxes))
    assert code == 0, output


def test_line_at_the_width_is_not_wide(tmp_path):
    boxes = [(METAL1, 0, 0, 5, 0.3), (METAL1, 0, 0.5, 5, 0.7)]
    code, output = run(write_gds(tmp_path / "narrow.gds", boxes))
    assert code == 0, output
    assert "metal1_e_space_um" not in output


def test_very_wide_line_space(tmp_path):
    boxes = [(METAL1, 0, 0, 12, 12), (METAL1, 0, 12.3, 12, 12.6)]
    code, output = run(write_gds(tmp_path / "very_wide.gds", boxes))
    assert code == 1, output
    assert figure(output, "metal1_f_space_um") == pytest.approx(0.3, abs=0.002)
    assert figure(output, "metal1_e_space_um") == pytest.approx(0.3, abs=0.002)
    assert "M1.f: space 0.300 um" in output


def test_top_metal_space(tmp_path):
    boxes = [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 8.5, 60, 10.5)]
    code, output = run(write_gds(tmp_path / "top.gds", boxes))
    assert code == 1, output
    assert figure(output, "topmetal2_br_space_um") == pytest.approx(2.5, abs=0.002)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code == 2
    assert "cannot read" in output


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, output = run(path)
    assert code == 2
    assert "cannot read" in output


def test_truncated_gds(tmp_path):
    path = write_gds(tmp_path / "whole.gds", clean_boxes())
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:200])
    code, output = run(cut)
    assert code == 2, output


def test_missing_top_cell(tmp_path):
    code, output = run(write_gds(tmp_path / "clean.gds", clean_boxes()), top="core")
    assert code == 2
    assert "no cell core" in output
