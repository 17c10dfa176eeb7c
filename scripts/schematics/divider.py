#!/usr/bin/env python3
# =============================================================================
# divider.py                       feedback divider schematic generator
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sheet

UNIT_W = "1u"
UNIT_L = "38.4u"
LEG = 6
CFF = "8.2u"

sheet = Sheet()
sheet.heading("divider.sch ------------------------ rppd feedback divider of ratio 2", "scripts/schematics/divider.py", ["vout", "fb", "vss"])

# upper leg
sheet.text("upper leg", 0, -120)
for unit in range(LEG):
    top = "vout" if unit == 0 else "upper%d" % unit
    bottom = "fb" if unit == LEG - 1 else "upper%d" % (unit + 1)
    note = "10 kOhm unit, 6 a leg, 1 um wide for matching" if unit == 0 else ""
    sheet.rppd("RU%d" % (unit + 1), unit * 250, 0, top, bottom, UNIT_W, UNIT_L, note=note)

# lower leg
sheet.text("lower leg", 0, 230)
for unit in range(LEG):
    top = "fb" if unit == 0 else "lower%d" % unit
    bottom = "vss" if unit == LEG - 1 else "lower%d" % (unit + 1)
    note = "same unit as the upper leg" if unit == 0 else ""
    sheet.rppd("RL%d" % (unit + 1), unit * 250, 350, top, bottom, UNIT_W, UNIT_L, note=note)

# dummies
sheet.text("dummies", 0, 580)
sheet.rppd("RD1", 0, 700, "vss", "vss", UNIT_W, UNIT_L, note="array end")
sheet.rppd("RD2", 250, 700, "vss", "vss", UNIT_W, UNIT_L, note="array end")

# compensation
sheet.text("compensation", 600, 580)
sheet.cmim("CFF", 600, 700, "vout", "fb", CFF, CFF,
           note="matched to the fb node: ratio flat within 1% to 50 MHz")
sheet.wire_load("CW1", 850, 700, "fb", "vss", "20f")
sheet.text("fb route", 810, 745, 0.2, layer=8)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "xschem/divider.sch")
