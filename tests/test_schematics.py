# =============================================================================
# test_schematics.py              committed schematics equal their scripts
# =============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["pass_device", "divider", "error_amp", "gate_buffer", "bias_cell", "level_shifter"]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_what_its_script_writes(cell, tmp_path):
    written = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "schematics" / f"{cell}.py"), str(written)],
                   check=True, cwd=ROOT)
    committed = (ROOT / "xschem" / f"{cell}.sch").read_text()
    assert written.read_text() == committed, f"xschem/{cell}.sch differs from what its script writes"
