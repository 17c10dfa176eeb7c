# =============================================================================
# test_merge_fingers.py                 Finger merge of the core's extraction
# =============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402


def run(source, ports, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(ports), str(target)],
                          capture_output=True, text=True)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[5].startswith("sg13_"):
            found[fields[0]] = (fields[1:6], dict(item.split("=") for item in fields[6:]))
    return found


def test_parallel_fingers_in_either_order(tmp_path):
    target = tmp_path / "out.spice"
    result = run(CASES / "merge_fingers.spice", CASES / "merge_fingers_ports.spice", target)
    assert result.returncode == 0, result.stderr
    found = devices(target)

    # X0 and X1 are one device, drain and source swapped
    nets, parameters = found["X0"]
    assert "X1" not in found
    assert nets == ["a", "gate", "b", "vss", "sg13_hv_nmos"]
    assert parameters["m"] == "2"
    # net a had 2p and 10u (X0 drain) + 1p and 5u (X1 source), net b 1p and
    # 5u + 3p and 12u
    assert abs(merge_fingers.number(parameters["ad"]) * 2 - 3e-12) < 1e-20
    assert abs(merge_fingers.number(parameters["as"]) * 2 - 4e-12) < 1e-20
    assert abs(merge_fingers.number(parameters["pd"]) * 2 - 15e-6) < 1e-15
    assert abs(merge_fingers.number(parameters["ps"]) * 2 - 17e-6) < 1e-15
    assert parameters["pre_layout"] == "0"


def test_other_length_or_gate_not_merged(tmp_path):
    target = tmp_path / "out.spice"
    assert run(CASES / "merge_fingers.spice", CASES / "merge_fingers_ports.spice", target).returncode == 0
    found = devices(target)
    assert found["X2"][1]["m"] == "1" and found["X2"][1]["l"] == "1u"
    assert found["X3"][0][1] == "other" and found["X3"][1]["m"] == "1"


def test_shorted_dummies_keep_both_areas(tmp_path):
    target = tmp_path / "out.spice"
    assert run(CASES / "merge_fingers.spice", CASES / "merge_fingers_ports.spice", target).returncode == 0
    nets, parameters = devices(target)["X4"]
    assert "X5" not in devices(target)
    # 0.5 + 0.7 + 0.3 + 0.5 = 2.0p on vss, shared by ad and as of two fingers
    total = (merge_fingers.number(parameters["ad"]) + merge_fingers.number(parameters["as"])) * 2
    assert abs(total - 2.0e-12) < 1e-20


def test_ports_and_other_lines_kept(tmp_path):
    target = tmp_path / "out.spice"
    assert run(CASES / "merge_fingers.spice", CASES / "merge_fingers_ports.spice", target).returncode == 0
    text = target.read_text()
    assert ".subckt core a b gate other vss\n" in text
    assert "X6 a b vss rppd l=10u w=0.5u" in text
    assert "C0 a b 1.5f" in text
    assert text.count("sg13_hv_nmos") == 4


def test_missing_input_fails(tmp_path):
    result = run(tmp_path / "none.spice", CASES / "merge_fingers_ports.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_garbled_device_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text(".subckt core_flat\nX0 a g b vss sg13_hv_nmos ad=2p pd=10u as=1p w=4u l=0.5u\n.ends\n")
    result = run(source, CASES / "merge_fingers_ports.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no ps" in result.stderr
    source.write_text(".subckt core_flat\nX0 a g b vss sg13_hv_nmos ad=2q pd=10u as=1p ps=1u w=4u l=0.5u\n.ends\n")
    assert run(source, CASES / "merge_fingers_ports.spice", tmp_path / "out.spice").returncode != 0


def test_netlist_without_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt core_flat\nC0 a b 1f\n.ends\n")
    assert run(source, CASES / "merge_fingers_ports.spice", tmp_path / "out.spice").returncode != 0


def test_capacitors_sorted_whatever_the_input_order(tmp_path):
    # Magic writes the same capacitors in another order on each extraction
    lines = ["C0 b a 2f", "X9 a g b vss rppd l=1u", "C1 a c 0", "C2 a b 1f $ **FLOATING"]
    shuffled = [lines[3], lines[1], lines[2], lines[0]]

    def capacitors(result):
        return [line for line in result if line.startswith("C")]

    assert capacitors(merge_fingers.sort_capacitors(lines)) == ["C0 a b 1f $ **FLOATING", "C1 a b 2f", "C2 a c 0"]
    assert capacitors(merge_fingers.sort_capacitors(shuffled)) == capacitors(merge_fingers.sort_capacitors(lines))
