# =============================================================================
# test_benches.py             Bench copies of product netlists stay in step
# =============================================================================

"""Benches that carry a copy of a product netlist must stay in step with it."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subckt_lines(path, name):
    """The statements of one .subckt, continuation lines joined, comments and
    blank lines left out."""
    statements = []
    inside = False
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if line.lower().startswith(f".subckt {name} "):
            inside = True
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
        if line.lower().startswith(f".ends {name}"):
            break
    return [" ".join(statement.split()) for statement in statements]


def test_wakeup_edge_analog_top_is_the_product_one_with_the_offset():
    product = subckt_lines(ROOT / "spice" / "ldo_analog.spice", "ldo_analog")
    bench = subckt_lines(ROOT / "benches" / "wakeup_edge.sp", "ldo_analog")
    assert product, "spice/ldo_analog.spice holds no ldo_analog"
    assert "vpart_offset vref_part vref {vref_offset}" in bench
    bench = [line for line in bench if not line.startswith("vpart_offset ")]
    bench = [line.replace(" vref_part ", " vref ") if line.startswith("xcore ") else line
             for line in bench]
    assert bench == product


def test_subckt_lines_reads_a_changed_copy_as_different(tmp_path):
    copy = tmp_path / "copy.sp"
    text = (ROOT / "spice" / "ldo_analog.spice").read_text()
    copy.write_text(text.replace("c=60f", "c=61f"))
    assert subckt_lines(copy, "ldo_analog") != subckt_lines(
        ROOT / "spice" / "ldo_analog.spice", "ldo_analog")
