#!/usr/bin/env python3
# =============================================================================
# plots.py                     datasheet curves from a sign-off run
# =============================================================================
"""Draw the datasheet's curves from the typical-corner runs of `signoff run`.

Reads build/signoff/ldo/spec/ and writes doc/img/*.png. Needs matplotlib.
"""

import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from ledro import loopgain

# the sign-off run to plot; another run folder may be named in PLOT_RUNS
RUNS = os.environ.get("PLOT_RUNS", "build/signoff/ldo/spec")
OUT = "doc/img"
SIZE = (6.4, 4.0)
DPI = 80


def waveform(path, count):
    """wrdata file: time and value column pairs, one pair a vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise SystemExit(f"{path}: expected {count} vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def stamp(figure, text):
    figure.text(0.99, 0.01, "scripts/plots.py from " + text, ha="right", va="bottom", fontsize=7,
                color="0.4")


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

def loop_gain_plot():
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for load, label in (("0.0001", "0.1 mA"), ("0.02", "20 mA")):
        path = os.path.join(RUNS, "stability", f"typical_iload_{load}", loopgain.DATA_FILE)
        data = loopgain.read_injection(path)
        gain = loopgain.loop_gain(*loopgain.return_ratios(data))
        worst = loopgain.worst_crossing(data.frequency, gain)
        upper.semilogx(data.frequency, 20 * np.log10(np.abs(gain)), label=label)
        lower.semilogx(data.frequency, np.degrees(np.unwrap(np.angle(gain))),
                       label=f"{label}: {worst.phase_margin_deg:.1f} deg at "
                             f"{worst.frequency / 1e6:.2f} MHz")
    upper.axhline(0, color="0.5", linewidth=0.8)
    lower.axhline(-180, color="0.5", linewidth=0.8)
    upper.set_ylabel("|T| (dB)")
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=8)
    lower.legend(fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    stamp(figure, "bench stability, typical, core extracted")
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "loop_gain.png"), dpi=DPI)


# -----------------------------------------------------------------------------
# Load step and whole-circuit scenario
# -----------------------------------------------------------------------------

def load_step_plot():
    time, (vout, ipass) = waveform(os.path.join(RUNS, "load_step", "typical", "load_step.txt"), 2)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    upper.plot(time * 1e6, vout)
    lower.plot(time * 1e6, ipass * 1e3)
    upper.set_ylabel("vout (V)")
    lower.set_ylabel("pass current (mA)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    stamp(figure, "bench load_step, typical, core extracted")
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "load_step.png"), dpi=DPI)


def function_plot():
    time, (vout, pgood, iload) = waveform(os.path.join(RUNS, "function", "typical", "function.txt"), 3)
    figure, (upper, middle, lower) = plt.subplots(3, 1, sharex=True, figsize=(SIZE[0], 5.0))
    upper.plot(time * 1e6, vout)
    middle.plot(time * 1e6, pgood)
    lower.plot(time * 1e6, iload * 1e3)
    upper.set_ylabel("vout (V)")
    middle.set_ylabel("pgood (V)")
    lower.set_ylabel("load (mA)")
    lower.set_xlabel("time (us)")
    for axis in (upper, middle, lower):
        axis.grid(True, linewidth=0.3)
    stamp(figure, "bench function, typical, core extracted")
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "function.png"), dpi=DPI)


def main():
    os.makedirs(OUT, exist_ok=True)
    loop_gain_plot()
    load_step_plot()
    function_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
