# Ledro

Ledro is a capacitor-less PMOS low-dropout regulator hard macro on IHP SG13G2.
It supplies an accelerator's 1.2 V compute domain from a 1.6 to 2.0 V rail,
0.1 to 20 mA into the domain's own 400 pF of decoupling, and wakes the domain
from power-down through a clocked sequence (bias, soft-start, power-good).
Every analog block is built from the kit's sg13_hv devices, rppd resistors
and MIM capacitors, and the sequencer is SystemVerilog synthesized onto the
kit's standard cells. Loop stability is measured by Middlebrook's successive
voltage and current injection at the output, with the loop closed.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
                  vin (1.6 to 2.0 V)
        +-------------+------------------+---------------------+
        |             |                  |                     |
   +---------+   +-----------+    +--------------+       +-----------+
   |  bias   |-->|   error   |--->|    gate      |--gate-|   pass    |
   |  cell   |-->| amplifier |    |    buffer    |       |  device   |
   +---------+   +-----------+    | droop boost  |       +-----------+
        ^          ^   ^   ^      +--------------+             | pass
        |   vref --+   |   +-- pass replica (zero element)     x cut
        |  (ramped)    +--- fb --- divider (compensated) ------+-- vout
        |                                                      |
   level shifters <---- sequencer <--- clk, rst_n, en      400 pF, load
   (bias_en, amp_en, full_drive)   (vddl)  ---> pgood
                            ^
        power_good (vout against vref) --- down shifter
```

## Results

The table below gives each row of the specification and of the project's
own review with its figure at the three corners. Every figure is from the
schematic (no block is drawn yet), from `signoff run signoff/ldo.toml` as
`.ci/run` ran it on a clean clone of the first cut. Corners are typical (tt,
1.8 V, 27 C), slow (ss, 1.6 V, -20 C) and fast (ff, 2.0 V, 105 C).

| Row                          | Limit         | Typical  | Slow     | Fast     | Status  |
|------------------------------|---------------|----------|----------|----------|---------|
| vout_accuracy (10 mismatch samples) | at most 3 %  | 2.30 %   | 2.52 %   | 2.51 %   | met     |
| vout_accuracy_range (1.6/2.0 V, -20/105 C) | at most 3 % | 0.79 % | 0.85 % | 1.05 % | met |
| function_typical             | at most 3 %   | 1.62 %   |          |          | met     |
| function_corners             | at most 3 %   | 1.62 %   | 3.32 %   | 2.01 %   | pending |
| phase_margin, 0.1 mA         | at least 45 deg | 50.7 deg | 59.8 deg | 104.6 deg | met  |
| phase_margin, 20 mA          | at least 45 deg | 70.9 deg | 95.9 deg | 67.1 deg  | met  |
| bias_startup                 | at most 1 us  | 0.21 us  | 0.27 us  | 0.18 us  | met     |
| undershoot, 1 to 20 mA (worse of two steps) | at most 150 mV | 150.1 mV | 200.2 mV | 185.4 mV | pending |
| wakeup_time, 5 mA            | at most 5 us  | 4.02 us  | 4.03 us  | 3.35 us  | met     |
| wakeup_overshoot, 5 mA       | at most 1.32 V | 1.205 V | 1.201 V  | 1.434 V  | pending |
| psrr, 10 kHz, 20 mA          | at least 40 dB | 45.3 dB | 35.0 dB  | 50.4 dB  | pending |
| quiescent_current, 0.1 mA    | at most 400 uA | 142.7 uA |         |          | met     |
| quiescent_current, 20 mA     | at most 400 uA | 258.2 uA |         |          | met     |
| powerdown_current            | at most 2 uA  |          |          | 1.17 uA  | met     |
| output_noise (stretch)       | at most 80 uV | 273 uV   | 187 uV   | 313 uV   | missed, gates nothing |
| wakeup_time_load_ends, 0.1 / 20 mA | at most 5 us | 3.67 / 4.07 us | 4.02 / 4.57 us | 3.52 / 4.09 us | met |
| wakeup_overshoot_load_ends, 0.1 / 20 mA | at most 1.32 V | 1.209 / 1.256 V | 1.208 / 1.261 V | 1.234 / 1.262 V | met |
| rewake_time                  | at most 5 us  | 3.53 us  | 4.11 us  | 3.97 us  | met     |
| rewake_overshoot             | at most 1.32 V | 1.210 V | 1.202 V  | 1.229 V  | met     |
| boost_trip                   | at most 20 ns | 9.4 ns   | 13.3 ns  | 10.3 ns  | met     |
| step_overshoot               | at most 1.32 V | 1.411 V | 1.204 V  | 1.520 V  | pending |
| release_recovery             | at most 2 us  | 0.34 us  | 0.37 us  | 0.53 us  | met     |
| release_dip                  | at least 1.164 V | 1.201 V | 1.185 V | 1.168 V | met    |
| release_overshoot            | at most 1.32 V | 1.3197 V | 1.407 V  | 1.346 V  | pending |
| ramp_overshoot               | at most 1.32 V | 1.381 V | 1.344 V  | 1.498 V  | pending |
| ramp_dip                     | at least 1.05 V | 1.082 V | 1.027 V | 1.036 V  | pending |
| vddl_absent_output           | at most 0.1 V | 6.4 mV   | 6.7 mV   | 1.8 mV   | met     |
| vddl_absent_current          | at most 2 uA  | 1.3 nA   | 0.9 nA   | 93 nA    | met     |

The planted fault bias_no_startup (the bias cell's start-up device tied off)
makes bias_startup fail in the same run, so the row catches it. The rows
model_undershoot, logic_bench, logic_reset, flow_routing, flow_setup and
flow_hold have nothing to measure yet.

![Loop gain at 0.1 and 20 mA](doc/img/loop_gain.png)

![Function scenario](doc/img/function.png)

![Load step and releases](doc/img/load_step.png)

## Layout

The regulation core (error amplifier, gate buffer and divider) is drawn by
layout/core.tcl in Magic with the kit's device generators and joined by
straight wires on fixed tracks. It measures 1378.5 by 119.7 um, 164,942 um2,
and passes the kit's DRC and LVS in signoff/core.toml. The macro's runs in
signoff/ldo.toml still simulate the core's schematic (signoff/pending, row
layout).

![Regulation core layout](doc/img/core_layout.png)

## Use

Two commands do all the work from a clone, once the tools below are on the
machine and `python3 -m pip install -r requirements.txt` has run:

| Command       | What it does |
|---------------|--------------|
| `make test`   | the project's own tests (pytest), the loop-gain code among them |
| `make signoff`| builds the netlists, the sequencer and the core's layout from source, then runs `signoff run` on every configuration in signoff/ |
| `make layout` | draws the regulation core with layout/core.tcl in Magic (build/layout/core.gds) and builds its LVS schematic |
| `make kit_rules` | measures LU.b and the wide-metal spacing rules on the core's GDS with scripts/kit_rules.py |

Two longer runs stay outside CI. Each writes a report under build/ that
names its run folders, and records failures as well.

| Command          | What it does |
|------------------|--------------|
| `make mismatch`  | regulation bench with 50 mismatch samples at typical: mean, sigma and 3-sigma bounds of the output and its error, in build/mismatch/report.txt |
| `make crossings` | the shortest bench of each block at the range crossings listed in scripts/crossings.toml, in build/crossings/report.txt |

`make plots` redraws the curves in doc/img from the typical-corner runs of
the last sign-off (it needs matplotlib, in requirements.txt).
`bash .ci/run` is what CI runs: it installs the packages it needs, builds
everything from source, runs `make test`, then `signoff run` on every
configuration, and prints signoff/pending. A whole sign-off took about 20
minutes on 8 cores. While designing, one bench at one corner runs as
`signoff sim signoff/ldo.toml BENCH --corner typical`.

## Tools

The flow needs `signoff` (the project's sign-off command), ngspice, xschem,
yosys (with read_slang built in), Magic, Python 3 with numpy, pytest and the
klayout module, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the sign-off: its last line is
SIGNOFF PASS, OPEN or FAIL, and only SIGNOFF PASS is signed off. OPEN means
that everything that failed is listed in signoff/pending.

## Repository

| Path                   | Contents |
|------------------------|----------|
| xschem/                | leaf cells as xschem schematics, the sources of the netlists; the pass device and divider are written by the scripts beside them |
| spice/                 | hand-written SPICE levels: core, ldo_analog, ldo |
| rtl/                   | the sequencer in SystemVerilog |
| scripts/               | synthesis script, gate-level-to-SPICE converter, datasheet plots, corner crossings, kit-rules check |
| ledro/                 | Python product code: Middlebrook loop gain, mismatch statistics |
| layout/                | Magic Tcl script of the regulation core, the EXTBlock fix-up and the picture's renderer |
| benches/               | ngspice testbenches, one per figure group |
| signoff/               | sign-off configuration, locked limits, pending list |
| tests/                 | pytest tests, hand-written cases and planted faults |
| doc/                   | datasheet, design review, design notes |

## Pending

Everything not met or not built is listed in signoff/pending, which CI
prints, and `signoff run` ends SIGNOFF OPEN while it holds a row. In short:

- The class-AB fast path and the single-tail amplifier of the second round
  are not in this release, so the first cut's droop boost and overshoot
  shunt stay, and with them the misses of undershoot, the step, release and
  ramp peaks, and the limit cycles that the quiet bench finds. The last of
  the simulated candidates met those limits at the three corners in
  exploration runs and is recorded, with its netlists, in the design notes
  (1.17 h and section 6) for the next round.
- The amplifier's mismatch misses the accuracy budget's project rows,
  although vout_accuracy holds.
- PSRR at slow: the pass device sits at the knee of its output curve there
  (design notes 1.18).
- The drawn core is judged in signoff/core.toml, but the macro's runs still
  simulate its schematic; signoff marks core_accuracy as schematic while the
  other blocks have no layout (a tool row).
- Parts at the edges of the accuracy window: late pgood and an unfinished
  run; the function run at slow judges no instant.
- Not built yet: the Python loop model and its comparison row, the
  sequencer's self-checking bench, reset test and OpenROAD flow, and the
  planted model and logic faults.
