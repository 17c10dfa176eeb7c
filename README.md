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

The table below gives each row of the specification and of the project's own
review with its worst figure at each corner, on the regulation core as
extracted from its layout and the other blocks as schematics. Every figure is
from the whole signoff run of signoff/ldo.toml on commit 4274269 (the gate
sink of design notes 1.27). Corners are typical (tt, 1.8 V, 27 C), slow (ss,
1.6 V, -20 C) and fast (ff, 2.0 V, 105 C); undershoot_hot runs each corner's
process and passives at 1.6 and 2.0 V and 105 C. Rows with mismatch samples
give the worst sample, or the 3-sigma bound where the row is statistical.
The sampled rows read other values than on commit 4ff7dde (vout_accuracy
0.32 to 0.56 % against 0.31 to 0.42 %, and quiet_idle_light 249.4 uA at
typical against 243.3 uA), while the nominal idle current at typical and
0.1 mA is 210.1 uA against 211.2 uA (signoff sim of quiet with no samples on
both commits); the likely cause is that the redrawn core's extraction
orders its devices differently, so each sample draws other mismatch, which
was not traced. Rows marked pending are listed in signoff/pending with
their reasons.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| vout_accuracy | at most 3 % | 0.3777 | 0.3239 | 0.5584 | met |
| vout_accuracy_range | at most 3 % | 0.1799 | 0.1351 | 0.2507 | met |
| function_typical | at most 3 % | 0.1291 |  |  | met |
| function_corners | at most 3 % | 0.1291 | 0.1707 | 0.4829 | met |
| phase_margin | at least 45 deg | 53.85 | 57.08 | 48.01 | met |
| bias_startup | at most 1 us | 0.2228 | 0.2776 | 0.1854 | met |
| undershoot | at most 150 mV | 112.3 | 120.8 | 110.2 | met |
| wakeup_time | at most 5 us | 3.226 | 3.679 | 2.996 | met |
| wakeup_overshoot | at most 1.32 V | 1.204 | 1.202 | 1.209 | met |
| psrr | at least 40 dB | 53 | 45.98 | 52.07 | met |
| quiescent_current | at most 400 uA | 298.7 |  |  | met |
| powerdown_current | at most 2 uA |  |  | 1.626 | met |
| output_noise | at most 80 uV | 38.03 | 36.4 | 41.9 | stretch, met |
| model_undershoot | at most 15 % |  |  |  | not built |
| logic_bench | at most 0 |  |  |  | not built |
| logic_reset | at most 0 |  |  |  | not built |
| flow_routing | at most 0 |  |  |  | not built |
| flow_setup | at least 0 ns |  |  |  | not built |
| flow_hold | at least 0 ns |  |  |  | not built |
| wakeup_time_load_ends | at most 5 us | 3.236 | 3.905 | 3.47 | met |
| wakeup_overshoot_load_ends | at most 1.32 V | 1.209 | 1.209 | 1.23 | met |
| rewake_time | at most 5 us | 2.841 | 3.064 | 3.12 | met |
| rewake_overshoot | at most 1.32 V | 1.202 | 1.201 | 1.252 | met |
| phase_margin_mid_load | at least 45 deg | 54.44 | 63.08 | 46.35 | met |
| undershoot_hot | at most 150 mV | 134.8 | 147.3 | 124.3 | met |
| step_overshoot | at most 1.32 V | 1.204 | 1.202 | 1.207 | met |
| release_recovery | at most 2 us | 0.1616 | 0.1711 | 0.171 | met |
| release_dip | at least 1.164 V | 1.198 | 1.198 | 1.198 | met |
| release_overshoot | at most 1.32 V | 1.306 | 1.315 | 1.322 | pending |
| ramp_overshoot | at most 1.32 V | 1.202 | 1.201 | 1.203 | met |
| ramp_dip | at least 1.05 V | 1.169 | 1.167 | 1.171 | met |
| ramp_overshoot_step | at most 1.32 V | 1.202 | 1.201 | 1.204 | met |
| ramp_dip_step | at least 1.05 V | 1.186 | 1.181 | 1.19 | met |
| function_step_error | at most 3 % | 0.1264 | 0.166 | 0.7462 | met |
| ramp_overshoot_release | at most 1.32 V | 1.251 | 1.253 | 1.254 | met |
| ramp_dip_release | at least 1.05 V | 1.169 | 1.17 | 1.173 | met |
| function_release_error | at most 3 % | 0.6382 | 0.9951 | 0.8694 | met |
| rewake_error | at most 3 % | 0.1247 | 0.4603 | 0.2563 | met |
| pgood_band_wakeup | at most 1.6 us | 0 | 0 | 0 | met |
| pgood_band_reference | at most 1.6 us | 0 | 0 | 0 | met |
| pgood_band_function | at most 1.6 us | 0 | 0 | 0 | met |
| pgood_band_step | at most 1.6 us | 0 | 0 | 0 | met |
| pgood_band_release | at most 1.6 us | 0.134 | 0.151 | 0.157 | met |
| pgood_band_rewake | at most 1.6 us | 0 | 0 | 0 | met |
| pgood_band_edges | at most 1.6 us | 0 |  |  | met |
| pgood_assert_wakeup | at most 6 us | 4.602 | 5.002 | 4.401 | met |
| pgood_assert_edges | at most 6 us | 5.302 |  |  | met |
| wakeup_time_edges | at most 5 us | 3.231 |  |  | met |
| wakeup_time_reference | at most 5 us | 3.902 | 3.965 | 3.669 | met |
| wakeup_overshoot_reference | at most 1.32 V | 1.205 | 1.203 | 1.209 | met |
| vddl_absent_output | at most 0.1 V | 0.005352 | 0.005637 | 0.001594 | met |
| vddl_absent_current | at most 2 uA | 0.00265 | 0.001823 | 0.1595 | met |
| accuracy_budget_low | at least 1.172 V | 1.195 | 1.194 | 1.196 | met |
| accuracy_budget_high | at most 1.228 V | 1.207 | 1.206 | 1.21 | met |
| quiet_output | at most 5 mV | 0.009 | 0.005 | 0.025 | met |
| quiet_idle_light | at most 250 uA | 249.4 | 179.5 | 352.7 | pending |
| quiet_idle_heavy | at most 400 uA | 337.1 | 275.7 | 439.7 | pending |
| power_good_rise | at most 1.172 V | 1.17 |  |  | met |
| power_good_fall | at least 1.164 V | 1.166 |  |  | met |
| power_good_delay | at most 1300 ns | 721.4 | 822.9 | 569.3 | met |
| power_good_current | at most 5 uA | 4.113 |  |  | met |
| power_good_off_current | at most 0.05 uA |  |  | 0.0003077 | met |
| power_good_off_level | at most 0.1 V | 6.277e-08 | 1.247e-08 | 7.287e-07 | met |

The drawn core alone is judged in signoff/core.toml: DRC and LVS pass, the
planted layout fault divider_fb_via fails LVS, and core_accuracy reads
0.089 %, 0.049 % and 0.251 % (typical, slow, fast; core extracted, the other
blocks schematic; signoff run of signoff/core.toml on commit 4274269), which signoff marks
as schematic while the other blocks have no layout (a pending tool row).

The planted fault bias_no_startup (the bias cell's start-up device tied off)
makes bias_startup fail in the sign-off run, so the row catches it. The rows
model_undershoot, logic_bench, logic_reset, flow_routing, flow_setup and
flow_hold have nothing to measure yet.

The loop gain and load step below are from the same signoff run of
signoff/ldo.toml at typical, with the core extracted (the loop-gain and
load-step functions of scripts/plots.py, with PLOT_RUNS set to that run's
folder). The
function scenario is still the first cut's, because the function benches of
this release write no waveform file.

![Loop gain at 0.1 and 20 mA](doc/img/loop_gain.png)

![Function scenario](doc/img/function.png)

![Load step and releases](doc/img/load_step.png)

## Layout

The regulation core (error amplifier, gate buffer and divider) is drawn by
layout/core.tcl in Magic with the kit's device generators, in seven rows
joined by Metal4 tracks and Metal5 columns whose places the script sets. It
measures 255.7 by 226.6 um, 57,942 um2, and passes the kit's DRC and LVS in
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
configuration (all at once, each log printed in turn), and prints
signoff/pending. The clean-clone run of commit a91055d took 24 min 1 s with
an empty HOME, and its longest single run, function_release at typical,
took 6.1 min with eight runs at a time on the 8-core machine; the run of
commit 0d954ec (documents only) took 26 min 10 s with the same values. The
whole signoff run of signoff/ldo.toml on commit 4274269 took 34 min 43 s,
with signoff/core.toml and, for its first minutes, three load_step runs
beside it, and used 262 min of CPU time, so a machine of two cores would
need over two hours for it. The wakeup bench's 15 runs of the whole macro
take about 40 % of that time, and the undershoot_hot row's six load_step
runs about 7 min. The clean-clone run of commit f50d688 took 41 min 27 s
with an empty HOME (spec check of signoff/ldo.toml 2439 s, 322 min of CPU
time in all), over the 30 minutes that CI aims at. Run side by side on the
same machine, function_release at typical took 524 s on the circuit of
commit 845a55a and 529 s on that of 4274269, against the 6.1 min of the
run of a91055d above, so the benches ran slower on this machine than then,
not because of the circuit. No run was timed alone on an idle machine. While
designing, one bench at one corner runs as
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
prints, and `signoff run` ends SIGNOFF OPEN while it holds a row. In short
(figures from the whole signoff run of commit 4274269, core extracted,
unless a line names another run):

- The release peak at fast is 2.4 mV over its project row, and every size
  that lowered it cost the fast margin (design notes 1.21).
- The pull-up's rest current follows the bias cell's, so the quiet bench's
  idle current is over its project rows at fast (352.7 and 439.7 uA), and
  each of three attempts that lowered it raised the release peak at fast
  (design notes 1.22).
- In one earlier run the solver moved flip-flops of the sequencer to their
  other state within one step; the rows still held, and the finer charge
  tolerance that removes it costs about 45 % more run time (design notes
  3.19).
- At 0.1 mA the phase of the loop gain comes within a few degrees of
  -180 near 200 kHz, where its magnitude is about 40 dB, so the loop is
  conditionally stable there (design notes 1.24).
- `make crossings` ran every bench at all eight crossings on commit 4274269
  (design notes 6.2). The release peak misses at the four hot crossings as
  at fast, up to 1.358 V at ss, 1.6 V, 105 C; every other row is met
  there.
- signoff marks core_accuracy as schematic while the other blocks have no
  layout (a tool row), and its DRC passes an N+ area that reaches 44 um
  from a tie, which scripts/kit_rules.py fails (a tool row).
- Not built yet: the Python loop model and its comparison row, the
  sequencer's self-checking bench, reset test and OpenROAD flow, and the
  planted model and logic faults.
