#!/usr/bin/env python3
# =============================================================================
# crossings.py                 Shortest bench of each block at the crossings
# =============================================================================

import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CONFIG = "scripts/crossings.toml"
OUTPUT = Path("build/crossings")
JOBS = os.environ.get("JOBS", "2")

# Shortest bench of each block. The rows set the loads, except for quiet,
# whose rows are all mismatch rows and are left out with --samples 0.
BENCHES = {
    "startup":    [],
    "regulation": [],
    "stability":  [],
    "load_step":  [],
    "wakeup":     [],
    "quiet":      ["--at", "iload=1e-4,2e-2"],
}


def run(corner, bench, extra):
    """One bench at one crossing, nominal devices. Returns signoff's lines and the wall time."""
    folder = OUTPUT / corner["name"] / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"], "--samples", "0",
               "-j", JOBS, "--out", str(folder), *extra]

    # regulation's range row sweeps vdd and temp itself, so both are pinned
    # to the crossing's own
    if bench == "regulation":
        command += ["--at", f"vdd={corner['vdd']}", "--at", f"temp={corner['temp']}"]

    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    wall = time.monotonic() - start
    lines = (result.stdout + result.stderr).strip().splitlines()
    return [line for line in lines if not line.startswith("Not a sign-off")], result.returncode, wall


def main():
    corners = tomllib.loads(Path(CONFIG).read_text())["corner"]
    OUTPUT.mkdir(parents=True, exist_ok=True)
    report = [f"Crossings: {CONFIG}, nominal devices (no mismatch), the netlists of signoff/ldo.toml (the core extracted)", ""]
    failed = 0

    for corner in corners:
        passives = f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}"
        report.append(f"== {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                      f"{passives}, vddl {corner['params']['vddl']} V")
        for bench, extra in BENCHES.items():
            lines, code, wall = run(corner, bench, extra)
            status = "ran" if code == 0 else f"signoff exit {code}"
            report.append(f"-- {bench} ({status}, {wall:.0f} s wall, run folder {OUTPUT / corner['name'] / bench})")
            report += [f"   {line}" for line in lines]
            failed += code != 0
            Path(OUTPUT / "report.txt").write_text("\n".join(report) + "\n")
        report.append("")

    report.append(f"{failed} bench runs ended with a non-zero signoff exit (a missed row or a failed run)")
    Path(OUTPUT / "report.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
