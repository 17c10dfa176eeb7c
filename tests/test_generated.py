# =============================================================================
# test_generated.py               Generated schematics match their scripts
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"


@pytest.mark.parametrize("cell", ["pass_device", "divider"])
def test_committed_schematic_is_the_scripts_output(cell):
    spec = importlib.util.spec_from_file_location(cell, XSCHEM / f"{cell}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (XSCHEM / f"{cell}.sch").read_text() == module.schematic()
