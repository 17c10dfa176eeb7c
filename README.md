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
```

## Results

RESULTS_TABLE

## Use

Two commands do all the work from a clone, once the tools below are on the
machine and `python3 -m pip install -r requirements.txt` has run:

| Command       | What it does |
|---------------|--------------|
| `make test`   | the project's own tests (pytest), the loop-gain code among them |
| `make signoff`| builds the schematics, netlists and the sequencer from source, then runs `signoff run` on every configuration in signoff/ |

`bash .ci/run` is what CI runs: it installs the packages it needs, then runs
both commands above and prints signoff/pending. A whole sign-off takes about
half an hour on 8 cores. While designing, one bench at one corner runs as
`signoff sim signoff/ldo.toml BENCH --corner typical`.

## Tools

The flow needs `signoff` (the project's sign-off command), ngspice, xschem,
yosys (with read_slang built in), Icarus Verilog, Python 3 with numpy and
pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the sign-off:
its last line is SIGNOFF PASS, OPEN or FAIL, and only SIGNOFF PASS is signed
off. OPEN means that everything that failed is listed in signoff/pending.

## Repository

| Path                   | Contents |
|------------------------|----------|
| scripts/schematics/    | the scripts that type out the leaf-cell schematics |
| xschem/                | leaf cells as xschem schematics (generated, committed) |
| spice/                 | hand-written SPICE levels: core, ldo_analog, ldo |
| rtl/                   | the sequencer in SystemVerilog |
| scripts/               | synthesis script and gate-level-to-SPICE converter |
| ledro/                 | Python product code: Middlebrook loop gain |
| benches/               | ngspice testbenches, one per figure group |
| signoff/               | sign-off configuration, locked limits, pending list |
| tests/                 | pytest tests, hand-written cases and planted faults |
| doc/                   | datasheet, design review, design notes |

## Pending

PENDING_TEXT
