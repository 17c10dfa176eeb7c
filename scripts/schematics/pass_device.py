#!/usr/bin/env python3
# =============================================================================
# pass_device.py                       PMOS pass device schematic generator
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sheet

UNITS = 20

sheet = Sheet()
sheet.heading("pass_device.sch ------------------------- PMOS pass device, 20 units", "scripts/schematics/pass_device.py", ["vin", "gate", "pass"])

# pass array
sheet.text("pass array", 0, -120)
for unit in range(UNITS):
    x = (unit % 5) * 300
    y = (unit // 5) * 250
    note = ""
    if unit == 0:
        note = "100 um unit of 20: gate 0.38 V at ss 1.6 V -20 C 20 mA"
    elif unit == 1:
        note = "min L: ff 2.0 V 105 C off-leakage 0.08 uA in all"
    sheet.mos("pmos", "MP%d" % (unit + 1), x, y, "pass", "gate", "vin", "vin", "100u", "0.4u", ng=10, note=note)

# wire load
sheet.text("wire load", 1600, -120)
sheet.wire_load("CW1", 1600, 0, "gate", "vin", "300f")
sheet.text("gate route over the array", 1560, 45, 0.2, layer=8)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "xschem/pass_device.sch")
