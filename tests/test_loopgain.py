# =============================================================================
# test_loopgain.py                     Middlebrook loop gain and phase margin
# =============================================================================

import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ledro import loopgain
from ledro.loopgain import LoopGainError

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "benches" / "stability_probe.inc"
CASES = Path(__file__).resolve().parent / "cases"

# -----------------------------------------------------------------------------
# gm-Z1-Z2 loop
# -----------------------------------------------------------------------------

# The driving side a is the VCCS output with Z2 = r2 || c2, the loaded side b
# is Z1 = r1 || c1, sensed by an ideal buffer and an r3 c3 pole. Both cases
# have the same T, with the impedance ratio turned round.
LOOPS = {
    "z1_above_z2": dict(gm=1e-3, r1=10e6, c1=0.2e-12, r2=100e3, c2=20e-12, r3=1e3, c3=15.9e-12),
    "z1_below_z2": dict(gm=1e-3, r1=100e3, c1=20e-12, r2=10e6, c2=0.2e-12, r3=1e3, c3=15.9e-12),
}

DECK = """gm-Z1-Z2 loop for the Middlebrook probe
.options num_threads=1
g1   a  0  d  0  {gm}
r2   a  0  {r2}
c2   a  0  {c2}
r1   b  0  {r1}
c1   b  0  {c1}
e1   c  0  b  0  1
r3   c  d  {r3}
c3   d  0  {c3}
xmb  {side_a} {side_b} middlebrook
{own_control}
.include {probe}
.end
"""

# A deck may run analyses of its own ahead of the probe's
OWN_CONTROL = """.control
op
ac dec 5 1 1meg
.endc"""


def impedance(resistance, capacitance, frequency):
    return resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)


def analytic_gain(loop, frequency):
    z1 = impedance(loop["r1"], loop["c1"], frequency)
    z2 = impedance(loop["r2"], loop["c2"], frequency)
    gm = loop["gm"] / (1 + 2j * math.pi * frequency * loop["r3"] * loop["c3"])
    return gm * z1 * z2 / (z1 + z2)


def analytic_crossover(loop):
    """Unity crossing of the analytic T by bisection in log frequency."""
    low, high = math.log(1.0), math.log(1e9)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if abs(analytic_gain(loop, math.exp(middle))) > 1:
            low = middle
        else:
            high = middle
    frequency = math.exp(low)
    return frequency, 180.0 + math.degrees(cmath.phase(analytic_gain(loop, frequency)))


def run_probe(folder, loop, probe_text=None, swap_sides=False, own_control=""):
    """Run the loop with the project's probe and return the data file."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed, so the probe cannot be checked")
    probe = PROBE
    if probe_text is not None:
        probe = folder / "probe.inc"
        probe.write_text(probe_text)
    sides = ("b", "a") if swap_sides else ("a", "b")
    deck = DECK
    fields = dict(loop, probe=probe, side_a=sides[0], side_b=sides[1], own_control=own_control)
    for key, value in fields.items():
        deck = deck.replace("{" + key + "}", str(value))
    (folder / "loop.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "loop.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / loopgain.DATA_FILE


def reversed_probe(old, new):
    text = PROBE.read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


# -----------------------------------------------------------------------------
# Equation 12
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [1e-3, 0.5, 1.0, 40.0, 1e4])
def test_equation_12_recovers_t(ratio):
    gain = np.array([200.0, 3 - 4j, -0.2 - 0.9j, 0.01 + 0.002j])
    voltage_ratio = gain * (1 + ratio) + ratio
    current_ratio = gain * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(loopgain.loop_gain(voltage_ratio, current_ratio), gain, rtol=1e-12)


# -----------------------------------------------------------------------------
# Against the analytic loop
# -----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("name", sorted(LOOPS))
def test_gain_matches_analytic(tmp_path, name):
    loop = LOOPS[name]
    data = loopgain.read_injection(run_probe(tmp_path, loop))
    voltage_ratio, current_ratio = loopgain.return_ratios(data)
    gain = loopgain.loop_gain(voltage_ratio, current_ratio)

    for target in (10.0, 1e3, 1e5, 1e6, 1e7, 1e8):
        k = int(np.argmin(abs(np.log(data.frequency / target))))
        expected = analytic_gain(loop, data.frequency[k])
        assert abs(gain[k] / expected - 1) < 1e-4, (data.frequency[k], gain[k], expected)


@pytest.mark.ngspice
def test_one_return_ratio_alone_is_not_t(tmp_path):
    loop = LOOPS["z1_below_z2"]
    data = loopgain.read_injection(run_probe(tmp_path, loop))
    voltage_ratio, _ = loopgain.return_ratios(data)
    expected = analytic_gain(loop, data.frequency[0])
    assert abs(voltage_ratio[0] / expected) > 50


@pytest.mark.ngspice
@pytest.mark.parametrize("name", sorted(LOOPS))
def test_crossover_and_margin(tmp_path, name):
    loop = LOOPS[name]
    frequency, margin = analytic_crossover(loop)
    assert 40 < margin < 70
    crossing = loopgain.measure(run_probe(tmp_path, loop))
    assert crossing.frequency == pytest.approx(frequency, rel=5e-3)
    assert crossing.phase_margin_deg == pytest.approx(margin, abs=0.5)


@pytest.mark.ngspice
def test_deck_with_its_own_analyses(tmp_path):
    loop = LOOPS["z1_above_z2"]
    frequency, margin = analytic_crossover(loop)
    crossing = loopgain.measure(run_probe(tmp_path, loop, own_control=OWN_CONTROL))
    assert crossing.frequency == pytest.approx(frequency, rel=5e-3)
    assert crossing.phase_margin_deg == pytest.approx(margin, abs=0.5)


@pytest.mark.ngspice
def test_post_script(tmp_path):
    loop = LOOPS["z1_above_z2"]
    frequency, margin = analytic_crossover(loop)
    run_probe(tmp_path, loop)
    result = subprocess.run([sys.executable, "-m", "ledro.loopgain"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"phase_margin_deg", "crossover_mhz", "loop_gain_10khz_db"}
    assert float(figures["phase_margin_deg"]) == pytest.approx(margin, abs=0.5)
    assert float(figures["crossover_mhz"]) == pytest.approx(frequency / 1e6, rel=5e-3)
    expected_db = 20 * math.log10(abs(analytic_gain(loop, 1e4)))
    assert float(figures["loop_gain_10khz_db"]) == pytest.approx(expected_db, abs=0.1)


# -----------------------------------------------------------------------------
# Probe wired the wrong way
# -----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_reversed_voltage_injection(tmp_path):
    probe = reversed_probe("vinject   nb  na", "vinject   na  nb")
    path = run_probe(tmp_path, LOOPS["z1_above_z2"], probe_text=probe)
    with pytest.raises(LoopGainError, match="voltage injection is reversed"):
        loopgain.measure(path)


@pytest.mark.ngspice
def test_reversed_current_injection(tmp_path):
    probe = reversed_probe("iinject   0   nb", "iinject   nb  0")
    path = run_probe(tmp_path, LOOPS["z1_above_z2"], probe_text=probe)
    with pytest.raises(LoopGainError, match="current injection is reversed"):
        loopgain.measure(path)


@pytest.mark.ngspice
def test_probe_sides_swapped(tmp_path):
    path = run_probe(tmp_path, LOOPS["z1_below_z2"], swap_sides=True)
    with pytest.raises(LoopGainError, match="not real and positive"):
        loopgain.measure(path)


@pytest.mark.parametrize("case, message", [
    ("reversed_voltage", "voltage injection is reversed"),
    ("reversed_current", "current injection is reversed"),
])
def test_reversed_injection_files(case, message):
    with pytest.raises(LoopGainError, match=message):
        loopgain.measure(CASES / f"{case}.txt")


# -----------------------------------------------------------------------------
# Data files
# -----------------------------------------------------------------------------

def test_hand_computed_file():
    crossing = loopgain.measure(CASES / "middlebrook_real.txt")
    assert crossing.frequency == pytest.approx(math.sqrt(1e5), rel=1e-9)
    assert crossing.phase_margin_deg == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("missing", "missing"),
    ("empty", "empty"),
    ("truncated_line", "truncated"),
    ("truncated_rows", "truncated"),
    ("row_count", "4 rows where the deck wrote 5"),
    ("short_row", "7 columns where 9 are expected"),
    ("garbled", "not a number"),
    ("not_a_number", "NaN"),
    ("not_increasing", "not positive and increasing"),
    ("wrong_header", "does not name the probe's vectors"),
    ("same_run", "from two runs"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(LoopGainError, match=message):
        loopgain.measure(CASES / f"{case}.txt")


def test_post_script_fails_on_bad_folder(tmp_path):
    (tmp_path / loopgain.DATA_FILE).write_text((CASES / "garbled.txt").read_text())
    for folder in (tmp_path / "absent", tmp_path):
        result = subprocess.run([sys.executable, "-m", "ledro.loopgain"], cwd=ROOT,
                                env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                                capture_output=True, text=True, timeout=60)
        assert result.returncode != 0
        assert result.stdout == ""
        assert "loopgain:" in result.stderr


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def shaped_gain(magnitude_knots, phase_knots):
    """T with log|T| and phase piecewise linear in log frequency."""
    log_frequency = np.linspace(0.0, 8.0, 161)
    magnitude = np.interp(log_frequency, *zip(*magnitude_knots))
    phase = np.interp(log_frequency, *zip(*phase_knots))
    return 10 ** log_frequency, 10 ** magnitude * np.exp(1j * np.radians(phase))


def test_single_pole_margin_is_90():
    frequency = np.logspace(-1, 9, 201)
    gain = 1e4 / (1 + 1j * frequency / 100.0)
    crossing = loopgain.worst_crossing(frequency, gain)
    assert crossing.frequency == pytest.approx(1e6, rel=2e-3)
    assert crossing.phase_margin_deg == pytest.approx(90.0, abs=0.05)


@pytest.mark.parametrize("pole, expected_db", [(100.0, 80 - 10 * math.log10(1 + 1e4)), (1e3, 80 - 10 * math.log10(1 + 1e2))])
def test_gain_at_supply_frequency(pole, expected_db):
    frequency = np.logspace(-1, 9, 201)
    gain = 1e4 / (1 + 1j * frequency / pole)
    assert loopgain.gain_at(frequency, gain, 1e4) == pytest.approx(expected_db, abs=0.05)


def test_gain_outside_sweep_fails():
    frequency = np.logspace(5, 9, 81)
    with pytest.raises(loopgain.LoopGainError, match="outside the sweep"):
        loopgain.gain_at(frequency, 1e4 / (1 + 1j * frequency / 100.0), 1e4)


# |T| crosses 1 down at 10 Hz, up at 1 kHz and down at 100 kHz; the margins
# are 180 deg plus the phase at each.
MAGNITUDE = [(0, 1), (2, -1), (4, 1), (6, -1), (8, -2)]


@pytest.mark.parametrize("phases, margin, frequency", [
    ([-120, -100, -150], 30.0, 1e5),
    ([-150, -100, -120], 30.0, 10.0),
    ([-100, -160, -110], 20.0, 1e3),
])
def test_worst_of_several_crossings(phases, margin, frequency):
    knots = [(0, 0)] + list(zip((1, 3, 5), phases)) + [(8, -200)]
    gain_frequency, gain = shaped_gain(MAGNITUDE, knots)

    found = loopgain.crossings(gain_frequency, gain)
    assert [round(math.log10(c.frequency), 6) for c in found] == [1, 3, 5]
    assert [c.phase_margin_deg for c in found] == pytest.approx([180 + p for p in phases])

    worst = loopgain.worst_crossing(gain_frequency, gain)
    assert worst.phase_margin_deg == pytest.approx(margin)
    assert worst.frequency == pytest.approx(frequency, rel=1e-6)


def test_unstable_crossing_is_negative():
    gain_frequency, gain = shaped_gain([(0, 2), (8, -2)], [(0, 0), (4, -200), (8, -270)])
    assert loopgain.worst_crossing(gain_frequency, gain).phase_margin_deg == pytest.approx(-20)


@pytest.mark.parametrize("magnitude, phase, message", [
    ([(0, -1), (8, -2)], [(0, 0), (8, -90)], "not real and positive"),
    ([(0, 2), (8, 1)], [(0, 0), (8, -90)], "never crosses"),
    ([(0, 2), (4, -1), (8, 1)], [(0, 0), (8, -90)], "still"),
    ([(0, 2), (8, -2)], [(0, 180), (8, 90)], "not real and positive"),
])
def test_gain_without_usable_crossing(magnitude, phase, message):
    gain_frequency, gain = shaped_gain(magnitude, phase)
    with pytest.raises(LoopGainError, match=message):
        loopgain.worst_crossing(gain_frequency, gain)
