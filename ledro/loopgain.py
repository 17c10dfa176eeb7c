# =============================================================================
# loopgain.py                    Middlebrook loop gain and phase margin
# =============================================================================

"""Loop gain from successive voltage and current injection.

The method, the sign convention and the combination of the two return ratios
are those of "Measuring Loop Gain By Successive Voltage And Current Injection
At An Arbitrary Impedance Test-Point" (R. D. Middlebrook), figures 1, 2, 4 and
5 and equation 12. T is the loop gain of figure 1a, real and positive at low
frequency for negative feedback.
"""

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

DATA_FILE = "middlebrook.txt"

# Vectors written by the stability probe, each as a real and an imaginary
# column and prefixed with the plot of its run
VOLTAGE_VECTORS = ("v(xmb.na)", "v(xmb.nb)")
CURRENT_VECTORS = ("i(v.xmb.vinject)", "i(v.xmb.vsense_b)")
COLUMNS = 1 + 2 * (len(VOLTAGE_VECTORS) + len(CURRENT_VECTORS))
TRAILER = "rows"

INJECTION_TOLERANCE = 1e-3

# the supply-rejection row's frequency, where the loop gain is printed too
SUPPLY_FREQUENCY = 10e3
LOW_FREQUENCY_PHASE_DEG = 45.0


class LoopGainError(Exception):
    """Injection data that is missing, unusable or from a probe wired wrongly."""


@dataclass
class Injection:
    frequency: np.ndarray
    v_a: np.ndarray      # voltage run, node voltages beside the cut
    v_b: np.ndarray
    i_a: np.ndarray      # current run, currents from the cut node into each side
    i_b: np.ndarray


@dataclass
class Crossing:
    frequency: float
    phase_margin_deg: float


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_injection(path):
    """Read the probe's file: a header, one row per frequency, then 'rows N'."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise LoopGainError(f"{path}: missing; the stability deck wrote no injection data") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LoopGainError(f"{path}: cannot read: {error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise LoopGainError(f"{path}: empty")

    number, header = lines[0]
    if not _header_ok(header):
        raise LoopGainError(f"{path}: line {number}: header {' '.join(header)!r} does not name "
                            f"the probe's vectors {' '.join(VOLTAGE_VECTORS + CURRENT_VECTORS)} "
                            "from two runs")

    number, trailer = lines[-1]
    if len(trailer) != 2 or trailer[0] != TRAILER or not trailer[1].isdigit():
        raise LoopGainError(f"{path}: line {number}: no '{TRAILER} N' line at the end; "
                            "the file is truncated")
    body = lines[1:-1]
    if int(trailer[1]) != len(body):
        raise LoopGainError(f"{path}: {len(body)} rows where the deck wrote {trailer[1]}; "
                            "the file is truncated or spliced")

    rows = []
    for number, fields in body:
        if len(fields) != COLUMNS:
            raise LoopGainError(f"{path}: line {number}: {len(fields)} columns "
                                f"where {COLUMNS} are expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopGainError(f"{path}: line {number}: not a number in "
                                f"{' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopGainError(f"{path}: line {number}: NaN or infinite value")
        rows.append(values)
    if len(rows) < 2:
        raise LoopGainError(f"{path}: fewer than two frequencies")

    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopGainError(f"{path}: frequency column is not positive and increasing")
    columns = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(COLUMNS // 2)]
    return Injection(frequency, *columns)


def _header_ok(header):
    """frequency, then RUN.VECTOR twice for each vector, with a run for each injection."""
    if len(header) != COLUMNS or header[0] != "frequency" or header[1::2] != header[2::2]:
        return False
    names = header[1::2]
    runs = []
    for group in (VOLTAGE_VECTORS, CURRENT_VECTORS):
        found, names = names[:len(group)], names[len(group):]
        if not all(name.endswith("." + vector) for name, vector in zip(found, group)):
            return False
        prefixes = {name[:-len(vector) - 1] for name, vector in zip(found, group)}
        if len(prefixes) != 1:
            return False
        runs.append(prefixes.pop())
    return runs[0] != runs[1] and all(runs)


# -----------------------------------------------------------------------------
# Return ratios and loop gain
# -----------------------------------------------------------------------------

def _check_injected(signal, what, fix):
    """The injected signal, rebuilt from both sides, must be one positive constant."""
    scale = np.median(np.abs(signal))
    if scale == 0:
        raise LoopGainError(f"{what} run carries no injection; check the probe's ac magnitudes")
    if np.all(np.abs(signal + scale) <= INJECTION_TOLERANCE * scale):
        raise LoopGainError(f"{what} injection is reversed: {fix}")
    if np.any(np.abs(signal - scale) > INJECTION_TOLERANCE * scale):
        raise LoopGainError(f"{what} injection is not the probe's own: the two sides do not add "
                            "up to the injected signal")


def return_ratios(data):
    """Tv and Ti in the convention of figures 2 and 4 and of the current injection.

    Voltage run: v_x = v(b), v_y = -v(a), so that v_x + v_y is the test voltage.
    Current run: i_x and i_y are the currents from the injection node into the
    loaded side b and into the driving side a, and add up to the test current.
    """
    _check_injected(data.v_b - data.v_a, "voltage",
                    "the source's positive terminal must face the loaded side b")
    _check_injected(data.i_a + data.i_b, "current",
                    "the source must drive current into the cut node")
    if np.any(data.v_b == 0) or np.any(data.i_b == 0):
        raise LoopGainError("loaded side carries no signal; the return ratios are undefined")
    voltage_ratio = -data.v_a / data.v_b
    current_ratio = data.i_a / data.i_b
    return voltage_ratio, current_ratio


def loop_gain(voltage_ratio, current_ratio):
    """Equation 12: T = (Ti*Tv - 1) / (Ti + Tv + 2)."""
    denominator = current_ratio + voltage_ratio + 2
    if np.any(denominator == 0):
        raise LoopGainError("Ti + Tv + 2 is zero; the loop gain is undefined")
    return (current_ratio * voltage_ratio - 1) / denominator


# -----------------------------------------------------------------------------
# Crossover and margin
# -----------------------------------------------------------------------------

def crossings(frequency, gain):
    """Every unity crossing of |T|, interpolated in log frequency.

    The phase is followed continuously from the lowest frequency, where a
    negative-feedback loop has T real and positive, and the margin is 180 deg
    plus that phase, so a loop with one integrator has 90 deg.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)

    first = gain[0]
    first_phase = math.degrees(np.angle(first))
    if abs(first) <= 1 or abs(first_phase) >= LOW_FREQUENCY_PHASE_DEG:
        raise LoopGainError(
            f"T at the lowest frequency ({frequency[0]:.3g} Hz) is {abs(first):.3g} at "
            f"{first_phase:.1f} deg, not real and positive above 1: the loop is not negative "
            "feedback as probed, so check that a is the driving side and b the loaded side, "
            "or start the sweep lower")

    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log(frequency)

    found = []
    above = magnitude > 0
    for k in np.flatnonzero(above[:-1] != above[1:]):
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        at = log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k])
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        found.append(Crossing(math.exp(at), 180.0 + float(crossing_phase)))
    return found


def worst_crossing(frequency, gain):
    """The crossing with the least margin.

    A loop whose |T| crosses 1 more than once (a resonance lifting it back
    above 1) is only as stable as its worst crossing, so that one is reported,
    with its own frequency.
    """
    found = crossings(frequency, gain)
    if not found:
        raise LoopGainError(f"|T| never crosses 1 between {frequency[0]:.3g} and "
                            f"{frequency[-1]:.3g} Hz")
    if abs(gain[-1]) >= 1:
        raise LoopGainError(f"|T| is still {abs(gain[-1]):.3g} at the highest frequency "
                            f"({frequency[-1]:.3g} Hz); extend the sweep")
    return min(found, key=lambda crossing: crossing.phase_margin_deg)


def gain_at(frequency, gain, at):
    """|T| in dB at one frequency, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise LoopGainError(f"{at:.3g} Hz is outside the sweep ({frequency[0]:.3g} to "
                            f"{frequency[-1]:.3g} Hz)")
    magnitude_db = 20 * np.log10(np.abs(np.asarray(gain, dtype=complex)))
    return float(np.interp(math.log(at), np.log(frequency), magnitude_db))


def measure(path, at=None):
    """The worst crossing, and with at also |T| there in dB."""
    data = read_injection(path)
    voltage_ratio, current_ratio = return_ratios(data)
    gain = loop_gain(voltage_ratio, current_ratio)
    crossing = worst_crossing(data.frequency, gain)
    if at is None:
        return crossing
    return crossing, gain_at(data.frequency, gain, at)


# -----------------------------------------------------------------------------
# Bench post script
# -----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loopgain: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        crossing, gain_10khz_db = measure(os.path.join(folder, DATA_FILE), SUPPLY_FREQUENCY)
    except LoopGainError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {crossing.phase_margin_deg:.3f}")
    print(f"crossover_mhz = {crossing.frequency / 1e6:.6g}")
    print(f"loop_gain_10khz_db = {gain_10khz_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
