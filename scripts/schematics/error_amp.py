#!/usr/bin/env python3
# =============================================================================
# error_amp.py                        error amplifier schematic generator
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sheet, rppd_length

RDEG_KOHM = 340
RZ_KOHM = 300
CZ_SIDE = "37u"
CC_SIDE = "39u"
RSS_KOHM = 100
CSS_SIDE = "58u"
REPLICA_W = "2u"
ZERO_W = "1u"
ZERO_L = "2u"
ZERO_DIODE_W = "10u"
ZERO_DIODE_L = "2u"
CLAMP_REPLICA_W = "0.3u"
CLAMP_REPLICA_L = "2u"

PORTS = ["vin", "vss", "vref", "fb", "vref_soft", "drive", "zero", "gate", "preset", "ibias_amp", "amp_en", "amp_en_b"]

sheet = Sheet()
sheet.heading("error_amp.sch ----------------- error amplifier, PI network and clamp", "scripts/schematics/error_amp.py", PORTS)

# bias floor
sheet.text("bias floor", 0, -120)
sheet.mos("pmos", "MB", 0, 0, "ibias_amp", "ibias_amp", "vin", "vin", "2u", "2u", m=5,
          note="10 uA floor diode, 2 uA a unit")

# input pair
sheet.text("input pair", 300, -120)
sheet.mos("pmos", "MT1", 300, 0, "tail1", "ibias_amp", "vin", "vin", "2u", "2u", note="2 uA tail")
sheet.mos("pmos", "MT2", 600, 0, "tail2", "ibias_amp", "vin", "vin", "2u", "2u", note="2 uA tail")
sheet.mos("pmos", "M1", 300, 250, "mirror", "vref_soft", "tail1", "tail1", "20u", "2u",
          note="40 um2 for 1.5 mV offset sigma, body tied for headroom")
sheet.mos("pmos", "M2", 600, 250, "drive", "fb", "tail2", "tail2", "20u", "2u", note="matched to M1")
sheet.rppd("RDEG", 900, 0, "tail1", "tail2", "0.5u", rppd_length(RDEG_KOHM),
           note="%d kOhm: Gm near 5 uS" % RDEG_KOHM)
sheet.mos("nmos", "MN1", 300, 500, "mirror", "mirror", "vss", "vss", "2u", "4u", note="long L for output resistance")
sheet.mos("nmos", "MN2", 600, 500, "drive", "mirror", "vss", "vss", "2u", "4u", note="matched to MN1")

# supply feed-forward
# CZ carries the gate's supply ripple into drive. CC feeds the same current
# into the mirror diode, so MN2 takes it back out of drive. CC is set about
# 10 % above CZ, where the 10 kHz rejection peaks at typical.
sheet.text("supply feed-forward", 300, 620)
sheet.cmim("CC", 900, 500, "vin", "mirror", CC_SIDE, CC_SIDE, note="1.1 CZ: cancels its ripple current")

# PI network and zero element
# MZ works from the gate side, because drive sits too low to bias an NMOS
# triode there from a 1.6 V rail.
sheet.text("PI network and zero element", 1200, -120)
sheet.cmim("CZ", 1200, 0, "drive", "zero", CZ_SIDE, CZ_SIDE, note="2 pF integrator")
sheet.rppd("RZ", 1450, 0, "zero", "gate", "0.5u", rppd_length(RZ_KOHM),
           note="%d kOhm: zero at light load" % RZ_KOHM)
sheet.mos("nmos", "MZ", 1700, 0, "zero", "zbias", "gate", "vss", ZERO_W, ZERO_L,
          note="triode, Vgs copied from MZD: lowers Rz with load")
sheet.mos("nmos", "MZD", 2000, 0, "zbias", "zbias", "gate", "vss", ZERO_DIODE_W, ZERO_DIODE_L,
          note="diode on the gate, floor plus replica current")
sheet.mos("pmos", "MZF", 1700, 250, "zbias", "ibias_amp", "vin", "vin", "2u", "2u", note="2 uA floor")
sheet.mos("pmos", "MRP", 2000, 250, "zbias", "gate", "vin", "vin", REPLICA_W, "0.4u",
          note="1:1000 pass replica")

# anti-windup clamp
# The ceiling is kept about 250 mV above the 20 mA drive level, because the
# subthreshold current of MCL into drive would otherwise offset the output.
sheet.text("anti-windup clamp", 1200, 380)
sheet.mos("pmos", "MCF", 1200, 500, "clamp_top", "ibias_amp", "vin", "vin", "2u", "2u", m=2, note="4 uA")
sheet.mos("nmos", "MCR", 1500, 500, "clamp_top", "clamp_top", "vss", "vss", CLAMP_REPLICA_W, CLAMP_REPLICA_L,
          note="driver replica, ceiling near 64 mA of pass current")
sheet.mos("pmos", "MCLD", 1800, 500, "clamp_gate", "clamp_gate", "clamp_top", "clamp_top", "2u", "0.45u",
          note="level shift for MCL")
sheet.mos("nmos", "MCS", 1500, 750, "clamp_gate", "clamp_top", "vss", "vss", CLAMP_REPLICA_W, CLAMP_REPLICA_L,
          note="matched to MCR")
sheet.mos("pmos", "MCL", 1800, 750, "vss", "clamp_gate", "drive", "drive", "2u", "0.45u",
          note="holds drive below clamp_top")

# soft-start and preset
sheet.text("soft-start and preset", 0, 700)
sheet.mos("nmos", "MS1", 0, 850, "vref", "amp_en", "vref_ramp", "vss", "2u", "0.45u",
          note="reference switch, small for leakage")
sheet.rppd("RSS", 300, 850, "vref_ramp", "vref_soft", "0.5u", rppd_length(RSS_KOHM),
           note="%d kOhm with 5 pF: 0.5 us ramp" % RSS_KOHM)
sheet.cmim("CSS", 550, 850, "vref_soft", "vss", CSS_SIDE, CSS_SIDE, note="5 pF soft-start")
sheet.mos("nmos", "MS2", 800, 850, "vref_soft", "amp_en_b", "fb", "vss", "2u", "0.45u",
          note="ramp starts from fb")
sheet.mos("nmos", "MS3", 1100, 850, "drive", "amp_en_b", "preset", "vss", "2u", "0.45u",
          note="drive preset to driver replica")

# wire loads
sheet.text("wire loads", 0, 1100)
sheet.wire_load("CW1", 0, 1200, "drive", "vss", "10f")
sheet.wire_load("CW2", 250, 1200, "vref_soft", "vss", "10f")
sheet.wire_load("CW3", 500, 1200, "zero", "vss", "10f")

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "xschem/error_amp.sch")
