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
own review with its worst figure at the three corners. Every figure is from
the schematic, from `signoff run signoff/ldo.toml` as `.ci/run` ran it on a
clean clone of this release (commit ff187e1). Corners are typical (tt,
1.8 V, 27 C), slow (ss, 1.6 V, -20 C) and fast (ff, 2.0 V, 105 C). Rows with
mismatch samples give the worst sample, or the 3-sigma bound where the row
is statistical; the figure of function_corners at slow is 0 because that
run judges no instant (pending row function_coverage). The rows of the
model, the sequencer's bench and its flow have nothing to measure yet.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| vout_accuracy | at most 3 % | 2.032 | 1.656 | 2.262 | met |
| vout_accuracy_range | at most 3 % | 0.793 | 0.8502 | 1.048 | met |
| function_typical | at most 3 % | 1.143 |  |  | met |
| function_corners | at most 3 % | 1.143 | 0 | 1.988 | met |
| phase_margin | at least 45 deg | 50.94 | 60.25 | 67.56 | met |
| bias_startup | at most 1 us | 0.2168 | 0.267 | 0.1819 | met |
| undershoot | at most 150 mV | 150 | 199.4 | 185.3 | pending |
| wakeup_time | at most 5 us | 4.158 | 5.527 | 3.335 | pending |
| wakeup_overshoot | at most 1.32 V | 1.226 | 1.225 | 1.442 | pending |
| psrr | at least 40 dB | 45.25 | 34.96 | 50.41 | pending |
| quiescent_current | at most 400 uA | 266.9 |  |  | met |
| powerdown_current | at most 2 uA |  |  | 1.528 | met |
| output_noise | at most 80 uV | 272.9 | 187.3 | 312.9 | missed, gates nothing |
| wakeup_time_load_ends | at most 5 us |  |  |  | pending (a run gave no value) |
| wakeup_overshoot_load_ends | at most 1.32 V |  |  |  | pending (a run gave no value) |
| rewake_time | at most 5 us | 3.427 | 3.932 | 3.98 | met |
| rewake_overshoot | at most 1.32 V | 1.211 | 1.205 | 1.243 | met |
| phase_margin_mid_load | at least 45 deg | 59.28 | 65.05 | 62.25 | met |
| step_overshoot | at most 1.32 V | 1.411 | 1.204 | 1.518 | pending |
| release_recovery | at most 2 us | 0.3383 | 0.3723 | 0.5407 | met |
| boost_trip | at most 20 ns | 9.389 | 13.26 | 10.29 | met |
| release_dip | at least 1.164 V | 1.201 | 1.185 | 1.168 | met |
| release_overshoot | at most 1.32 V | 1.32 | 1.407 | 1.346 | pending |
| ramp_overshoot | at most 1.32 V | 1.383 | 1.208 | 1.496 | pending |
| ramp_dip | at least 1.05 V | 1.084 | 1.028 | 1.037 | pending |
| ramp_overshoot_step | at most 1.32 V | 1.273 | 1.247 | 1.429 | pending |
| ramp_dip_step | at least 1.05 V | 1.145 | 1.147 | 1.102 | met |
| function_step_error | at most 3 % | 0.2193 | 0.9321 | 1.311 | met |
| ramp_overshoot_release | at most 1.32 V | 1.277 | 1.344 | 1.275 | pending |
| ramp_dip_release | at least 1.05 V | 1.195 | 1.14 | 1.187 | met |
| function_release_error | at most 3 % | 2.852 | 2.527 | 3.218 | pending |
| rewake_error | at most 3 % | 0.9165 | 0.4135 | 1.839 | met |
| pgood_band_wakeup | at most 1.6 us | 0 | 0 | 0 | met |
| pgood_band_reference | at most 1.6 us | 0 | 0 | 0 | met |
| pgood_band_function | at most 1.6 us | 0.072 | 0.613 | 0.28 | met |
| pgood_band_step | at most 1.6 us | 0.019 | 0.012 | 0.075 | met |
| pgood_band_release | at most 1.6 us | 0.862 | 0.384 | 0.076 | met |
| pgood_band_rewake | at most 1.6 us | 0 | 0 | 0 | met |
| pgood_band_edges | at most 1.6 us | 0 |  |  | met |
| pgood_assert_wakeup | at most 6 us | 5.801 | 6.202 | 5.101 | pending |
| pgood_assert_edges | at most 6 us | 6.8 |  |  | pending |
| wakeup_time_edges | at most 5 us | 4.149 |  |  | met |
| wakeup_time_reference | at most 5 us | 4.674 | 5.539 | 3.93 | pending |
| wakeup_overshoot_reference | at most 1.32 V | 1.227 | 1.227 | 1.449 | pending |
| vddl_absent_output | at most 0.1 V | 0.005352 | 0.005637 | 0.001588 | met |
| vddl_absent_current | at most 2 uA | 0.001338 | 0.0009715 | 0.09328 | met |
| accuracy_budget_low | at least 1.172 V | 1.166 | 1.163 | 1.174 | pending |
| accuracy_budget_high | at most 1.228 V | 1.245 | 1.24 | 1.245 | pending |
| quiet_output | at most 5 mV | 44.68 | 0.854 | 40.63 | pending |
| quiet_idle_light | at most 250 uA | 357.7 | 215.1 | 528.7 | pending |
| quiet_idle_heavy | at most 400 uA | 466.8 | 268.9 | 611.9 | pending |
| power_good_rise | at most 1.172 V | 1.17 |  |  | met |
| power_good_fall | at least 1.164 V | 1.166 |  |  | met |
| power_good_delay | at most 1300 ns | 1005 | 1285 | 680.4 | met |
| power_good_current | at most 5 uA | 4.113 |  |  | met |
| power_good_off_current | at most 0.05 uA |  |  | 0.0003101 | met |
| power_good_off_level | at most 0.1 V | 6.277e-08 | 1.247e-08 | 7.287e-07 | met |

The drawn core alone is judged in signoff/core.toml: DRC and LVS pass, the
planted layout fault divider_fb_via fails LVS, and core_accuracy reads
0.655 %, 0.841 % and 1.254 % (typical, slow, fast), which signoff marks as
schematic while the other blocks have no layout (a pending tool row).

A second clean-clone run of the final commit, on an otherwise idle 8-core
machine, ended SIGNOFF OPEN for both configurations in 31 min 11 s. Its
longest run, rewake at fast, took 8 min 44 s, and function at fast 8 min
26 s, so the 30-minute and 8-minute targets are missed by a little (pending
row ci_time).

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
configuration, and prints signoff/pending. The clean-clone run of this
release took 31 minutes on an idle 8-core machine (see Results). While designing,
one bench at one corner runs as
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
