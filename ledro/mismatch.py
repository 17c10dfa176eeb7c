# =============================================================================
# mismatch.py                    Output statistics over mismatch samples
# =============================================================================

"""Mean, sigma and 3-sigma bounds of the regulation figures over a mismatch run.

Reads the run logs that `signoff sim ... --samples N` leaves for the
regulation bench, one folder per sample, and writes a short text report.
"""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = ("vout_error_pct", "vout_min_v", "vout_max_v")
UNITS = {"vout_error_pct": "%", "vout_min_v": "V", "vout_max_v": "V"}
ERROR_LIMIT_PCT = 3.0

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_ERROR = re.compile(r"^\s*(error\b|error:|fatal\b)|simulation interrupted|timestep too small", re.I)


class MismatchError(Exception):
    """A sample that is missing, failed or printed no usable figure."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_sample(path):
    """The figures of one sample's run log, as a dict of floats."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MismatchError(f"{path}: {error.strerror}") from None

    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if _ERROR.search(line):
            raise MismatchError(f"{path}:{number}: simulator error: {line.strip()}")
        match = _FIGURE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise MismatchError(f"{path}:{number}: {name} is not a number: {value}") from None
        if not math.isfinite(number_value):
            raise MismatchError(f"{path}:{number}: {name} is {value}")
        if name in figures:
            raise MismatchError(f"{path}:{number}: {name} printed twice")
        figures[name] = number_value

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MismatchError(f"{path}: no {', '.join(missing)}")
    return figures


def read_run(folder, corner, samples):
    """Figures of samples 1 to N of the regulation bench in a signoff sim folder."""
    bench = Path(folder) / "spec" / "regulation"
    if not bench.is_dir():
        raise MismatchError(f"{bench}: no regulation runs")
    return [read_sample(bench / f"{corner}_sample_{index}" / "run.log")
            for index in range(1, samples + 1)]


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

def statistics(values):
    """Mean, sample sigma and the 3-sigma bounds of a list of floats."""
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples, at least 2 are needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "least": min(values), "greatest": max(values)}


def summarise(samples):
    """Statistics of each figure, and the samples whose error passes the limit."""
    table = {name: statistics([sample[name] for sample in samples]) for name in FIGURES}
    over = [index for index, sample in enumerate(samples, 1)
            if sample["vout_error_pct"] > ERROR_LIMIT_PCT]
    return table, over


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(folder, corner, samples):
    table, over = summarise(samples)
    lines = [
        f"Regulation bench, {len(samples)} mismatch samples at the {corner} corner (schematic)",
        f"Run folder: {folder}",
        "",
        f"{'figure':<16}{'unit':>5}{'mean':>11}{'sigma':>11}{'mean-3s':>11}{'mean+3s':>11}{'least':>11}{'greatest':>11}",
    ]
    for name in FIGURES:
        row = table[name]
        cells = [f"{row[key]:>11.5g}" for key in ("mean", "sigma", "low", "high", "least", "greatest")]

        # the error is a magnitude, so only its upper bound means anything
        if name == "vout_error_pct":
            cells[2] = f"{'-':>11}"
        lines.append(f"{name:<16}{UNITS[name]:>5}" + "".join(cells))
    lines.append("")
    listed = ", ".join(map(str, over)) if over else "none"
    lines.append(f"Samples with an error above {ERROR_LIMIT_PCT:g} %: {len(over)} of {len(samples)} ({listed})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="output folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--output", help="report file (default: standard output)")
    options = parser.parse_args(argv)

    try:
        samples = read_run(options.folder, options.corner, options.samples)
        text = report(options.folder, options.corner, samples)
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    if options.output:
        Path(options.output).write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
