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
   +---------+   +-----------+    |  fast path   |       +-----------+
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
own review with its worst figure at each corner, on the regulation core as
extracted from its layout and the other blocks as schematics. The column Run
names the run: CI is the clean-clone CI run of commit e380b69, which was
stopped before the wake-up runs at the ends of the reference's impedance
range, the edge parts' wake-up and function_release at slow and fast; sim
is a `signoff sim` run of that bench at that corner on commit ef3ff9e, which
differs from e380b69 only in the sign-off option cshunt (design notes 3.14)
and in the wake-up edge bench (run folders under /tmp/runs3 and /tmp/runs4,
not kept; where both ran load_step, stability at fast and psrr, their
figures agree to the digits shown). Corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.6 V,
-20 C) and fast (ff, 2.0 V, 105 C). Rows with mismatch samples give the
worst sample, or the 3-sigma bound where the row is statistical. A row whose
bench was not in these runs is marked so; the final CI run of this release
judges every row, and signoff/pending lists what it found unmet.

| Row | Limit | Typical | Slow | Fast | Status | Run |
|---|---|---|---|---|---|---|
| vout_accuracy | at most 3 % | 0.4778 | 0.4461 | 0.5503 | met | sim |
| vout_accuracy_range | at most 3 % | 0.101 | 0.08575 | 0.1306 | met | sim |
| function_typical | at most 3 % | 0.09431 |  |  | met | CI |
| function_corners | at most 3 % | 0.09431 | 0.1247 | 1.614 | met | CI |
| phase_margin | at least 45 deg | 58.8 | 63.98 | 52.07 | met | sim |
| bias_startup | at most 1 us | 0.2168 | 0.2671 | 0.1819 | met | CI |
| undershoot | at most 150 mV | 128.8 | 139.6 | 128.1 | met | CI |
| wakeup_time | at most 5 us | no value (stall) | 4.706 | 4.684 | pending | CI |
| wakeup_overshoot | at most 1.32 V | no value (stall) | 1.211 | 1.202 | pending | CI |
| psrr | at least 40 dB | 51.13 | 44.72 | 52.91 | met | CI |
| quiescent_current | at most 400 uA | 286.3 |  |  | met | CI |
| powerdown_current | at most 2 uA |  |  | 1.566 | met | CI |
| output_noise | at most 80 uV | 41.5 | 39.98 | 45.32 | met | CI |
| model_undershoot | at most 15 % |  |  |  | not built | |
| logic_bench | at most 0 |  |  |  | not built | |
| logic_reset | at most 0 |  |  |  | not built | |
| flow_routing | at most 0 |  |  |  | not built | |
| flow_setup | at least 0 ns |  |  |  | not built | |
| flow_hold | at least 0 ns |  |  |  | not built | |
| wakeup_time_load_ends | at most 5 us | 5.501 | 6.8 | 4.79 | pending | CI |
| wakeup_overshoot_load_ends | at most 1.32 V | 1.232 | 1.25 | 1.219 | met | CI |
| rewake_time | at most 5 us | 4.697 | 4.385 | 3.215 | met | CI |
| rewake_overshoot | at most 1.32 V | 1.277 | 1.206 | 1.206 | met | CI |
| phase_margin_mid_load | at least 45 deg | 52.88 | 62.41 | 46.65 | met | sim |
| step_overshoot | at most 1.32 V | 1.205 | 1.202 | 1.207 | met | CI |
| release_recovery | at most 2 us | 0.1964 | 0.2123 | 0.1903 | met | CI |
| release_dip | at least 1.164 V | 1.196 | 1.197 | 1.196 | met | CI |
| release_overshoot | at most 1.32 V | 1.318 | 1.319 | 1.33 | pending | CI |
| ramp_overshoot | at most 1.32 V | 1.201 | 1.2 | 1.203 | met | CI |
| ramp_dip | at least 1.05 V | 1.124 | 1.15 | 1.153 | met | CI |
| ramp_overshoot_step | at most 1.32 V | 1.202 | 1.244 | 1.203 | met | CI |
| ramp_dip_step | at least 1.05 V | 1.167 | 1.177 | 1.18 | met | CI |
| function_step_error | at most 3 % | 0.05837 | 0.2848 | 0.6448 | met | CI |
| ramp_overshoot_release | at most 1.32 V | 1.261 |  |  | met | CI |
| ramp_dip_release | at least 1.05 V | 1.159 |  |  | met | CI |
| function_release_error | at most 3 % | 3.324 |  |  | pending | CI |
| rewake_error | at most 3 % | 8.568 | 0.9728 | 1.842 | pending | CI |
| pgood_band_wakeup | at most 1.6 us | no value (stall) | 0 | 0 | pending | CI |
| pgood_band_reference | at most 1.6 us |  |  |  | not in these runs | |
| pgood_band_function | at most 1.6 us | 0 | 0 | 0.085 | met | CI |
| pgood_band_step | at most 1.6 us | 0 | 0 | 0 | met | CI |
| pgood_band_release | at most 1.6 us |  |  |  | not in these runs | |
| pgood_band_rewake | at most 1.6 us | 0.086 | 0 | 0 | met | CI |
| pgood_band_edges | at most 1.6 us |  |  |  | not in these runs | |
| pgood_assert_wakeup | at most 6 us |  |  |  | not in these runs | |
| pgood_assert_edges | at most 6 us |  |  |  | not in these runs | |
| wakeup_time_edges | at most 5 us |  |  |  | not in these runs | |
| wakeup_time_reference | at most 5 us |  |  |  | not in these runs | |
| wakeup_overshoot_reference | at most 1.32 V |  |  |  | not in these runs | |
| vddl_absent_output | at most 0.1 V | 0.005352 | 0.005637 | 0.001595 | met | sim |
| vddl_absent_current | at most 2 uA | 0.004434 | 0.003216 | 0.1291 | met | sim |
| accuracy_budget_low | at least 1.172 V | 1.192 | 1.19 | 1.193 | met | sim |
| accuracy_budget_high | at most 1.228 V | 1.208 | 1.208 | 1.209 | met | sim |
| quiet_output | at most 5 mV | 0.007 | 0.015 | 0.044 | met | sim |
| quiet_idle_light | at most 250 uA | 254 | 183.4 | 357.1 | pending | sim |
| quiet_idle_heavy | at most 400 uA | 340.3 | 278.1 | 443.2 | pending | sim |
| power_good_rise | at most 1.172 V | 1.17 | 1.17 | 1.171 | met | sim |
| power_good_fall | at least 1.164 V | 1.166 | 1.166 | 1.167 | met | sim |
| power_good_delay | at most 1300 ns | 1005 | 1285 | 680.4 | met | sim |
| power_good_current | at most 5 uA | 4.113 |  |  | met | sim |
| power_good_off_current | at most 0.05 uA |  |  | 0.0003101 | met | sim |
| power_good_off_level | at most 0.1 V | 6.277e-08 | 1.247e-08 | 7.287e-07 | met | sim |

The drawn core alone is judged in signoff/core.toml: DRC and LVS pass, the
planted layout fault divider_fb_via fails LVS, and core_accuracy reads
0.059 %, 0.086 % and 0.131 % (typical, slow, fast; core extracted, the other
blocks schematic; clean-clone CI run of commit 74e09b2), which signoff marks
as schematic while the other blocks have no layout (a pending tool row).

The planted fault bias_no_startup (the bias cell's start-up device tied off)
makes bias_startup fail in the sign-off run, so the row catches it. The rows
model_undershoot, logic_bench, logic_reset, flow_routing, flow_setup and
flow_hold have nothing to measure yet.

The loop gain and load step below are from the clean-clone CI run of
commit e380b69 at typical, with the core extracted (the loop-gain and
load-step plots of scripts/plots.py, with PLOT_RUNS naming that run); the function scenario is still the first cut's,
because the function benches of this release write no waveform file.

![Loop gain at 0.1 and 20 mA](doc/img/loop_gain.png)

![Function scenario](doc/img/function.png)

![Load step and releases](doc/img/load_step.png)

## Layout

The regulation core (error amplifier, gate buffer and divider) is drawn by
layout/core.tcl in Magic with the kit's device generators, in seven rows
joined by Metal4 tracks and Metal5 columns whose places the script sets. It
measures 235.2 by 214.8 um, 50,522 um2, and passes the kit's DRC and LVS in
signoff/core.toml. The macro's runs in signoff/ldo.toml simulate it
extracted by layout/extract.tcl, with the parallel fingers of each device
merged into one instance by scripts/merge_fingers.py (design notes 3.16).

![Regulation core layout](doc/img/core_layout.png)

## Use

Two commands do all the work from a clone, once the tools below are on the
machine and `python3 -m pip install -r requirements.txt` has run:

| Command       | What it does |
|---------------|--------------|
| `make test`   | the project's own tests (pytest), the loop-gain code among them |
| `make signoff`| builds the netlists, the sequencer and the core's layout from source, then runs `signoff run` on every configuration in signoff/ |
| `make layout` | draws the regulation core with layout/core.tcl in Magic (build/layout/core.gds), extracts it for simulation with its parallel fingers merged (build/layout/core_extracted.spice) and builds its LVS schematic |
| `make kit_rules` | measures LU.b and the wide-metal spacing rules on the core's GDS with scripts/kit_rules.py |

Two longer runs stay outside CI. Each writes a report under build/ that
names its run folders, and records failures as well.

| Command          | What it does |
|------------------|--------------|
| `make mismatch`  | regulation bench with 50 mismatch samples at typical: mean, sigma and 3-sigma bounds of the output and its error, in build/mismatch/report.txt |
| `make crossings` | the shortest bench of each block at the range crossings listed in scripts/crossings.toml, in build/crossings/report.txt |

`make plots` redraws the curves in doc/img from the typical-corner runs of
the last sign-off, or of the run folder named in PLOT_RUNS (it needs
matplotlib, in requirements.txt). It stops at the function plot, whose
waveform file the function benches of this release do not write.
`bash .ci/run` is what CI runs: it installs the packages it needs, builds
everything from source, runs `make test`, then `signoff run` on every
configuration, and prints signoff/pending. The clean-clone run of commit
74e09b2 took 85 min 28 s, with macro runs of 12 to 20 min each (pending
row ci_time). While designing,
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
| scripts/               | synthesis script, gate-level-to-SPICE converter, finger merge of the core's extraction, datasheet plots, corner crossings, kit-rules check |
| ledro/                 | Python product code: Middlebrook loop gain, mismatch statistics |
| layout/                | Magic Tcl scripts that draw and extract the regulation core, the EXTBlock fix-up and the picture's renderer |
| benches/               | ngspice testbenches, one per figure group |
| signoff/               | sign-off configuration, locked limits, pending list |
| tests/                 | pytest tests, hand-written cases and planted faults |
| doc/                   | datasheet, design review, design notes |

## Pending

Everything not met or not built is listed in signoff/pending, which CI
prints, and `signoff run` ends SIGNOFF OPEN while it holds a row. In short:

- The release peak at fast is about 10 mV over its project row, and every
  size that lowers it costs the fast margin (design notes 1.21).
- The pull-up's rest current follows the bias cell's, so the quiet bench's
  idle current is over its project rows at fast and, in one mismatch
  sample, at typical (design notes 1.22).
- At typical the re-wake of a half-charged domain is 8.57 % off late in
  the wake-up, with pgood high, the 20 mA wake-up settles in 5.50 us, and
  the release error of function_release is 3.32 % (design notes 1.23); the
  5 mA wake-up at typical stops on "timestep too small" (design notes 3.14).
- At slow and 20 mA the wake-up takes about 5.8 us: in SOFT the driver
  cannot take the pass gate below about 0.39 V, so the output charges on
  what is left above the load. A part with a 50 kOhm reference source
  asserts pgood late at slow, and parts at the edges of the accuracy window
  assert it late.
- signoff marks core_accuracy as schematic while the other blocks have no
  layout (a tool row), and its DRC passes an N+ area that reaches 44 um
  from a tie, which scripts/kit_rules.py fails (a tool row).
- Not built yet: the Python loop model and its comparison row, the
  sequencer's self-checking bench, reset test and OpenROAD flow, and the
  planted model and logic faults.
