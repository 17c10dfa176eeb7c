#!/usr/bin/env python3
# =============================================================================
# gate_buffer.py                          gate buffer schematic generator
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sheet, rppd_length

LIMIT_UNITS = 520
SLICE_RATIO = 200
SLICE_W = "%gu" % (2000 / SLICE_RATIO)
DETECT_C = "37u"
DETECT_IDLE = 5
THRESHOLD_UNITS = 2
BOOST_GAIN = 8
GATE_TAIL = 6
SWITCH_W = "10u"
RETURN_W = "4u"
OVER_TAIL = 8
SHUNT_RATIO = 400
SHUNT_W = "%gu" % SHUNT_RATIO
SHUNT_NG = 20
UNWIND_W = "1u"
UNWIND_L = "2u"
UNWIND_FILTER_KOHM = 20
CR_SIDE = "37u"
RISE_GAIN = 4
RISE_OUT = 8
UNWIND_GAIN = 1

PORTS = ["vin", "vss", "vout", "gate", "drive", "zero", "preset", "fb", "vref_soft", "ibias_buf", "amp_en", "amp_en_b", "full_drive"]

sheet = Sheet()
sheet.heading("gate_buffer.sch ------------------ gate driver, droop boost and overshoot shunt", "scripts/schematics/gate_buffer.py", PORTS)

# bias floor
sheet.text("bias floor", 0, -120)
sheet.mos("pmos", "MB", 0, 0, "ibias_buf", "ibias_buf", "vin", "vin", "2u", "2u", m=5,
          note="10 uA floor diode, 2 uA a unit")
sheet.mos("pmos", "MF", 300, 0, "gate", "ibias_buf", "vin", "vin", "2u", "2u", m=10, note="20 uA floor on the gate")
sheet.mos("pmos", "MR", 600, 0, "limit_ref", "ibias_buf", "vin", "vin", "2u", "2u", m=5, note="10 uA reference")
sheet.mos("nmos", "MLD", 900, 0, "limit_ref", "limit_ref", "vss", "vss", "1u", "0.45u", m=15,
          note="0.67 uA a unit")

# driver and slice
sheet.text("driver and diode slice", 0, 200)
sheet.mos("nmos", "MD", 0, 320, "gate", "drive", "source", "vss", "40u", "0.45u", ng=4, note="driver, 120 uA at 20 mA")
sheet.mos("pmos", "MDS", 300, 320, "gate", "gate", "vin", "vin", SLICE_W, "0.4u", note="1:%d slice of the pass device" % SLICE_RATIO)
sheet.mos("pmos", "MPU", 600, 320, "gate", "amp_en", "vin", "vin", "10u", "0.4u", note="pulls the gate to vin while off")

# soft-start bound
sheet.text("soft-start bound", 0, 520)
sheet.mos("nmos", "ML", 0, 640, "source", "limit_ref", "vss", "vss", "1u", "0.45u", m=LIMIT_UNITS,
          note="pass bound near 36 mA while full_drive is low")
sheet.mos("nmos", "MSW", 300, 640, "source", "full_drive", "vss", "vss", "100u", "0.45u", ng=10,
          note="releases the bound, 30 mV at 0.5 mA")

# preset replica
sheet.text("preset replica", 600, 520)
sheet.mos("pmos", "MPS", 600, 640, "preset", "ibias_buf", "vin", "vin", "2u", "2u", m=5, note="10 uA into the replica")
sheet.mos("nmos", "MPR", 900, 640, "preset", "preset", "vss", "vss", "10u", "0.45u", note="1:4 driver replica")

# droop detector
sheet.text("droop detector", 1300, -120)
sheet.cmim("CD", 1300, 0, "vout", "detect", DETECT_C, DETECT_C, note="2 pF: vout slope into the detector")
sheet.mos("nmos", "MDC", 1600, 0, "boost", "detect_bias", "detect", "vss", "4u", "0.45u",
          note="common gate, idles at 3.3 uA")
sheet.mos("nmos", "MDI", 1600, 250, "detect", "limit_ref", "vss", "vss", "1u", "0.45u", m=DETECT_IDLE,
          note="3.3 uA idle")
sheet.mos("nmos", "MDB", 1900, 250, "detect_bias", "detect", "vss", "vss", "2u", "0.45u",
          note="holds detect, so CD current lands in MDC")
sheet.mos("pmos", "MDL", 1900, 0, "detect_bias", "ibias_buf", "vin", "vin", "2u", "2u", note="2 uA load")

# level gate
# block must reach vin to shut the PMOS switches, hence the inverter.
sheet.text("level gate", 2800, -120)
sheet.mos("pmos", "MCT", 2800, 0, "gate_tail", "ibias_buf", "vin", "vin", "2u", "2u", m=GATE_TAIL,
          note="%d uA comparator tail" % (2 * GATE_TAIL))
sheet.mos("pmos", "MCA", 3100, 0, "open", "fb", "gate_tail", "gate_tail", "4u", "0.45u", note="fb side")
sheet.mos("pmos", "MCB", 3400, 0, "gate_mirror", "vref_soft", "gate_tail", "gate_tail", "4.8u", "0.45u",
          note="1.2 MCA: opens 7 mV below the reference")
sheet.mos("nmos", "MNA", 3100, 250, "open", "gate_mirror", "vss", "vss", "2u", "0.45u", note="mirror output")
sheet.mos("nmos", "MNB", 3400, 250, "gate_mirror", "gate_mirror", "vss", "vss", "2u", "0.45u", note="mirror diode")
sheet.mos("pmos", "MIP", 2800, 500, "block", "open", "vin", "vin", "1u", "1u",
          note="weak inverter pull-up, so block reaches vin")
sheet.mos("nmos", "MIN", 3100, 500, "block", "open", "vss", "vss", "3u", "0.45u", note="strong pull-down: trips near 0.5 V")

# boost
# The boost current enters drive and leaves zero through MRO, so it charges
# CZ directly instead of kicking drive through the zero element.
sheet.text("droop boost", 1300, 550)
sheet.mos("pmos", "MPT", 1300, 670, "boost", "ibias_buf", "vin", "vin", "2u", "2u", m=THRESHOLD_UNITS,
          note="4 uA, above the idle: MPD rests off")
sheet.mos("pmos", "MPD", 1600, 670, "boost", "boost", "vin", "vin", "1u", "0.45u", note="detector excess")
sheet.mos("pmos", "MPO", 1900, 670, "boost_out", "boost", "vin", "vin", "1u", "0.45u", m=BOOST_GAIN,
          note="1:%d mirror" % BOOST_GAIN)
sheet.mos("pmos", "MPO2", 2200, 670, "return_out", "boost", "vin", "vin", "1u", "0.45u", m=BOOST_GAIN,
          note="same, for the return path")
sheet.mos("pmos", "MSW1", 1900, 920, "drive", "block", "boost_out", "vin", SWITCH_W, "0.45u",
          note="open while fb is near the reference")
sheet.mos("pmos", "MSW2", 2200, 920, "return", "block", "return_out", "vin", SWITCH_W, "0.45u",
          note="matched to MSW1")
sheet.mos("nmos", "MRD", 2200, 1170, "return", "return", "vss", "vss", "4u", "0.45u", note="return diode")
sheet.mos("nmos", "MRO", 2500, 1170, "zero", "return", "vss", "vss", RETURN_W, "0.45u",
          note="takes the boost charge back from zero, so it lands on CZ")

# overshoot comparator
# MOA is the wider device, so the comparator only sources into shunt once fb
# is about 7 mV above the reference.
sheet.text("overshoot comparator", 2800, 700)
sheet.mos("pmos", "MOT", 2800, 820, "over_tail", "ibias_buf", "vin", "vin", "2u", "2u", m=OVER_TAIL,
          note="%d uA comparator tail" % (2 * OVER_TAIL))
sheet.mos("pmos", "MOA", 3100, 820, "over_mirror", "fb", "over_tail", "over_tail", "36u", "0.45u", note="fb side, 1.2 MOB")
sheet.mos("pmos", "MOB", 3400, 820, "shunt", "vref_soft", "over_tail", "over_tail", "30u", "0.45u",
          note="sources into shunt above the margin")
sheet.mos("nmos", "MONA", 3100, 1070, "over_mirror", "over_mirror", "vss", "vss", "2u", "1u", note="mirror diode")
sheet.mos("nmos", "MONB", 3400, 1070, "shunt", "over_mirror", "vss", "vss", "2u", "1u", note="sinks shunt below the margin")

# overshoot shunt
sheet.text("overshoot shunt", 3800, 700)
sheet.mos("nmos", "MSD", 4100, 820, "shunt", "shunt", "vss", "vss", "1u", "0.45u", note="mirror diode")
sheet.mos("nmos", "MSH", 4400, 820, "vout", "shunt", "vss", "vss", SHUNT_W, "0.45u", ng=SHUNT_NG,
          note="1:%d, sinks vout" % SHUNT_RATIO)
sheet.mos("nmos", "MSOFF", 4100, 1070, "shunt", "amp_en_b", "vss", "vss", "2u", "0.45u",
          note="holds the shunt off while the loop is off")

# overshoot gate
# Mirror image of the level gate: allow_b falls once fb is 7 mV above the
# reference, and only then may the slope path reach the shunt.
sheet.text("overshoot gate", 5400, -120)
sheet.mos("pmos", "MGT", 5400, 0, "over_gate_tail", "ibias_buf", "vin", "vin", "2u", "2u", m=GATE_TAIL,
          note="%d uA comparator tail" % (2 * GATE_TAIL))
sheet.mos("pmos", "MGA", 5700, 0, "over_open", "vref_soft", "over_gate_tail", "over_gate_tail", "4u", "0.45u",
          note="reference side")
sheet.mos("pmos", "MGB", 6000, 0, "over_gate_mirror", "fb", "over_gate_tail", "over_gate_tail", "4.8u", "0.45u",
          note="1.2 MGA: opens 7 mV above the reference")
sheet.mos("nmos", "MGNA", 5700, 250, "over_open", "over_gate_mirror", "vss", "vss", "2u", "0.45u", note="mirror output")
sheet.mos("nmos", "MGNB", 6000, 250, "over_gate_mirror", "over_gate_mirror", "vss", "vss", "2u", "0.45u",
          note="mirror diode")
sheet.mos("pmos", "MGIP", 5400, 500, "allow_b", "over_open", "vin", "vin", "1u", "1u", note="weak inverter pull-up")
sheet.mos("nmos", "MGIN", 5700, 500, "allow_b", "over_open", "vss", "vss", "3u", "0.45u", note="strong pull-down")

# rising-slope path
# Common-gate PMOS on CR takes C dV/dt of a rising vout. MPRT sets a
# threshold above the idle copy, so MPRD rests off.
sheet.text("rising-slope path", 5400, 750)
sheet.cmim("CR", 5400, 870, "vout", "rise", CR_SIDE, CR_SIDE, note="2 pF: vout slope")
sheet.mos("pmos", "MRI", 5700, 870, "rise", "ibias_buf", "vin", "vin", "2u", "2u", note="2 uA idle")
sheet.mos("pmos", "MRC", 6000, 870, "rise_out", "limit_ref", "rise", "rise", "4u", "0.45u",
          note="common gate, source near 1.3 V")
sheet.mos("nmos", "MRCD", 6300, 870, "rise_out", "rise_out", "vss", "vss", "2u", "0.45u", note="detector diode")
sheet.mos("nmos", "MRM", 6600, 870, "rise_pull", "rise_out", "vss", "vss", "2u", "0.45u", m=RISE_GAIN,
          note="1:%d" % RISE_GAIN)
sheet.mos("pmos", "MPRT", 5700, 1120, "rise_pull", "ibias_buf", "vin", "vin", "2u", "2u", m=RISE_GAIN + 1,
          note="threshold above the %d uA idle" % (2 * RISE_GAIN))
sheet.mos("pmos", "MPRD", 6000, 1120, "rise_pull", "rise_pull", "vin", "vin", "2u", "0.45u", note="excess diode")
sheet.mos("pmos", "MPRO", 6300, 1120, "rise_feed", "rise_pull", "vin", "vin", "2u", "0.45u", m=RISE_OUT,
          note="1:%d into the shunt" % RISE_OUT)
sheet.mos("pmos", "MSWR", 6600, 1120, "shunt", "allow_b", "rise_feed", "vin", "10u", "0.45u",
          note="open only above the reference")

# unwind
# Copies of the shunt current move charge across CZ (out of drive, into
# zero), so the integrator follows an overshoot instead of winding up.
# MUT holds unwind at vin until MUN carries more than 0.1 uA. More gain or
# no filter lets the unwind and the droop boost ring at about 20 MHz.
sheet.text("unwind", 3800, 1250)
sheet.rppd("RUF", 3500, 1370, "shunt", "unwind_gate", "0.5u", rppd_length(UNWIND_FILTER_KOHM),
           note="%d kOhm with CUF: strips slope spikes" % UNWIND_FILTER_KOHM)
sheet.cmim("CUF", 3500, 1620, "unwind_gate", "vss", "26u", "26u", note="1 pF filter")
sheet.mos("nmos", "MUN", 3800, 1370, "unwind", "unwind_gate", "vss", "vss", UNWIND_W, UNWIND_L, note="quarter copy of MSD current")
sheet.mos("pmos", "MUT", 4100, 1370, "unwind", "ibias_buf", "vin", "vin", "0.5u", "10u", note="0.1 uA threshold")
sheet.mos("pmos", "MUD", 4400, 1370, "unwind", "unwind", "vin", "vin", "2u", "0.45u", note="excess over threshold")
sheet.mos("pmos", "MUZ", 4700, 1370, "zero", "unwind", "vin", "vin", "2u", "0.45u", m=UNWIND_GAIN,
          note="into zero")
sheet.mos("pmos", "MUR", 5000, 1370, "unwind_return", "unwind", "vin", "vin", "2u", "0.45u", m=UNWIND_GAIN,
          note="matched to MUZ")
sheet.mos("nmos", "MURD", 4700, 1620, "unwind_return", "unwind_return", "vss", "vss", "2u", "0.45u",
          note="return diode")
sheet.mos("nmos", "MURO", 5000, 1620, "drive", "unwind_return", "vss", "vss", "2u", "0.45u",
          note="out of drive")

# wire loads
sheet.text("wire loads", 0, 900)
sheet.wire_load("CW1", 0, 1000, "gate", "vss", "30f")
sheet.wire_load("CW2", 250, 1000, "boost", "vss", "5f")
sheet.wire_load("CW3", 500, 1000, "detect", "vss", "5f")
sheet.wire_load("CW4", 750, 1000, "shunt", "vss", "10f")
sheet.wire_load("CW5", 1000, 1000, "rise", "vss", "5f")

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "xschem/gate_buffer.sch")
