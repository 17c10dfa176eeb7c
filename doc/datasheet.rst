=========================================
Ledro capacitor-less LDO macro: datasheet
=========================================

1. Description
==============

Ledro is a capacitor-less PMOS low-dropout regulator hard macro on IHP SG13G2.
It regulates an accelerator's 1.2 V compute domain from a 1.6 to 2.0 V input
rail, at 0.1 to 20 mA, with the domain's own 400 pF of decoupling as its only
output capacitance. The domain is gated off between bursts, so the macro wakes
through a clocked sequence, and pgood reports that the output is in its band.

The loop is a PMOS pass device driven through a current-mode gate buffer by
an error amplifier with a PI network. Two techniques carry it over the 35 to
1 range of pass-device transconductance and the fast load step. The PI zero
element is biased from a fixed floor plus a replica of the pass current, so
the zero follows the crossover as the load changes (load-tracking PI zero).
A class-AB fast path senses vout through two MIMs into weak-inversion
devices biased at rest: their currents grow exponentially with the error and
sink or pull up the pass gate, and the same sense grows the amplifier's
single tail, so the integrator's state moves with the gate. No comparator or
threshold sits in the loop, and the path is inside the loop that the
stability bench measures. Every bias that the loop needs to start is a fixed
floor from the bias cell, never the pass current alone.

2. Blocks
=========

The macro contains the blocks below. Every analog device is an sg13_hv
transistor, an rppd resistor or a MIM capacitor of the kit, because every
block sits on the input rail. Leaf cells are xschem schematics, and the
levels above them are hand-written SPICE.

=============  ==================  ==========================================================
Block          Cell                Topology
=============  ==================  ==========================================================
pass device    pass_device         20 units of sg13_hv_pmos 100/0.4 um (10 fingers), 2 mm in
                                   all, sized to keep the gate above 0.3 V at 20 mA, slow
error amp      error_amp           PMOS pair of 40/2 um on one tail (about 4 uA at rest,
                                   grown by the fast path), 4/8 um NMOS mirror; PI network
                                   of a 0.66 pF MIM and the load-tracking zero element
                                   (38 kOhm rppd beside an 8/2 um triode NMOS); anti-windup
                                   clamp; soft-start RC (70 kOhm, 5 pF); output preset in
                                   BIAS
gate buffer    gate_buffer         NMOS driver into a 1:286 diode slice of the pass device
                                   with a 20 uA floor; soft-start bound of 1.04 mA into the
                                   driver, released by a switch in ON; pull-up to vin when
                                   off; class-AB fast path: droop
                                   sense (4.7 pF MIM, weak-inversion PMOS) into a 1:6.5 gate
                                   sink, overshoot sense (2.4 pF MIM, weak-inversion NMOS)
                                   into a 1:8 gate pull-up, and an adaptive tail into the
                                   amplifier; a 2 uA tail floor
divider        divider             12 rppd units of 10 kOhm, six a leg, two dummies, 10 uA;
                                   8.2 um MIM across the upper leg
bias cell      bias_cell           constant-gm beta multiplier (K = 4, 37 kOhm rppd), start-up
                                   device switched off by a detector, enable switches, two
                                   10 uA sink outputs and a 1 uA sink for power_good
power good     power_good          under-voltage detector on vout against vref: rppd divider
                                   (10 kOhm units, 311 kOhm) with a switched tap for 1.4 mV
                                   of hysteresis, PMOS comparator of 160/5 um a side on a
                                   3 uA tail with 10/1 um cascodes and an output clamp, both
                                   biased from divider taps, down shifter to vddl
level shifter  level_shifter       cross-coupled hv PMOS latch with hv NMOS pull-downs
                                   (W_n/W_p = 4) on a shared footer, vddl-present detector
                                   with hysteresis; three copies
sequencer      sequencer           thermometer-coded state machine, 5-bit counter, two-flop
                                   synchronizers for en, reset and power_good, pgood
                                   deglitch, kit clock gate
core           core (SPICE)        error_amp, gate_buffer and divider; drawn by layout/core.tcl
analog top     ldo_analog (SPICE)  core, pass device, bias cell, power_good, level shifters,
                                   wire loads
macro          ldo (SPICE)         ldo_analog with pass tied to vout, and the sequencer
=============  ==================  ==========================================================

The load-tracking zero is an rppd of 38 kOhm in parallel with an NMOS in
triode on the gate side of Cz. Its gate voltage is copied from a diode that
sits on the pass gate and carries a 2 uA floor plus a 1:1000 replica of the
pass current, so the zero rises with the load and stays within a factor of
a few of the crossover.
The fast path's sense nodes are AC-coupled from vout and biased at rest by 2
uA diodes through long rppd resistors, with a weak replica of the pass current
on each. A droop lowers the PMOS sense's gate and its current grows by
exp(v/(n Vt)); through its diode and a 1:6.5 mirror it sinks the pass gate
directly. The PMOS sense and its diode are drawn wide for their current,
so the sense stays in weak inversion, and exponential, deep into a droop;
this carries the 1 to 20 mA step hot at 1.6 V, where the pass gate must
swing furthest. An overshoot does the same through the NMOS sense and a
1:8 PMOS pull-up. Both senses also add current to the amplifier's tail, which the pair
steers with the sign of the error, so at rest the added current is common mode
and adds no offset. The sense biases are switched on with the amplifier, in
SOFT and ON, so the soft-start loop has the same zero as the regulating loop
(without them its margin in SOFT was 1.7 deg at typical and 0.1 mA, design
notes 1.26). A 2 uA floor keeps the tail biased from SOFT on, so the handover
does not step the tail. Outside ON the switch MBNS shorts three quarters of
the overshoot sense's resistor, so the soft-start ramp couples only a quarter
as much into the overshoot sense and brakes the rising output less, and the
soft-start bound is sized so that the output follows the ramp against that
brake at 20 mA and the slow corner.

3. Ports
========

The macro ldo has the ports below. Logic inputs and pgood are in the vddl
domain. The analog top ldo_analog brings out the pass-device drain (pass) and
the output (vout) as two pins, which ldo ties together.

======  =========  ===============  ============================================
Port    Direction  Level            Function
======  =========  ===============  ============================================
vin     supply     1.6 to 2.0 V     input rail, pass-device source
vout    output     1.2 V            regulated output, 0.1 to 20 mA
vss     ground     0 V              common ground of both domains
vddl    supply     1.08 to 1.32 V   always-on logic supply
vref    input      0.6 V            reference, source of 1 to 50 kOhm
clk     input      10 MHz           sequencer clock
rst_n   input      logic            asynchronous reset, active low
en      input      logic            wake request, asynchronous
pgood   output     logic            high in ON while the output is in its band
======  =========  ===============  ============================================

vin must be within its range before en rises. While vddl is absent the level
shifters hold every enable off and the pass gate at vin, so a rail that is up
before vddl draws only leakage. This holds only for a slow rail: a vin ramp of
1 us with every enable off charges the domain through the pass device.

4. Wake-up and power-down
=========================

The sequencer steps through the states below at 10 MHz. en opens the clock
gate directly and is synchronized by two flip-flops, so no flip-flop toggles
while the macro rests in OFF. en low returns to OFF from any state within
three cycles, and OFF lasts at least four cycles.

=====  ============  =======  ======  ==========  =====  ===========================================
State  Length        bias_en  amp_en  full_drive  pgood  Analog condition
=====  ============  =======  ======  ==========  =====  ===========================================
OFF    until en      0        0       0           0      pass gate at vin once vout has stopped
                                                         falling, soft-start node follows fb
BIAS   12 cycles     1        0       0           0      bias starts, amplifier output preset
SOFT   24 cycles     1        1       0           0      reference ramps from fb, pass current bounded;
       and until                                         lasts until power_good is high
       power_good
ON     until en low  1        1       1           0/1    bound released; pgood follows power_good
=====  ============  =======  ======  ==========  =====  ===========================================

With a loaded domain the pass device keeps conducting for some microseconds
after the enables fall, because the fast path's droop sense holds the gate
low while vout falls, so the domain ramps down rather than being cut off.

The soft-start capacitor follows the feedback node while the regulator is
off, so a wake-up ramps from the output's present voltage and a quick
re-enable does not pull a charged domain down. SOFT ends only when the
synchronized power_good is high, so an output that cannot reach its band (an
overload) stays in SOFT under the current bound with pgood low.

The power_good detector compares a divided copy of vout with vref. Its
thresholds are set by the divider's resistor ratio, and a switched tap gives
the hysteresis. In ON, pgood falls on the first clock edge after the
synchronized power_good falls, and rises after four consecutive in-band
samples, because the 1.4 mV hysteresis lets a settling output cross the
threshold several times. The table below gives the detector's figures at
typical on the schematic, from its own bench in the whole signoff run of
commit 4ff7dde (build/signoff/ldo of that run, not kept), the spread from
the same run's ten mismatch samples at typical. Over those samples the
rising threshold is at most 1.1698 V and the falling at least 1.1656 V.

=====================================  ============================
Figure                                 Value
=====================================  ============================
rising threshold                       1.1682 V
falling threshold                      1.1668 V
spread over 10 mismatch samples        0.75 mV rising, 0.81 mV falling (sigma)
delay, 1.2 to 1.160 V step             0.72 us (0.82 us at slow)
current from vin, enabled              4.1 uA, and 3.9 uA from vout
pgood latency                          1.6 us at most
=====================================  ============================

The pgood latency is the detector's delay plus at most three clock cycles
(two synchronizer flip-flops and the pgood register); 1.6 us is the bound
that the benches hold, with the detector's 0.82 us at slow inside it. Every macro bench
fails when pgood is high with the output outside 3 % of 1.2 V for longer
than the latency. The soft-start resistor is in series with the reference's
source, so the wake-up time depends on it: the wake-up rows hold for a source
of 1 to 50 kOhm, and the wake-up bench runs at both ends.

5. Performance
==============

The figures below are from the whole signoff run of commit 4274269, with
the regulation core extracted and the other blocks as schematics with
junction areas and estimated wire loads,
at the three corners of the specification: typical (tt, 1.8 V, 27 C), slow
(ss, 1.6 V, -20 C) and fast (ff, 2.0 V, 105 C). The undershoot is the worse
of two 1 to 20 mA steps, the second of which comes 3 us after a release.
The undershoot at 1.6 V and 105 C runs each corner's process and passives
there (project row undershoot_hot), because the pass gate swings furthest
hot at low supply. The loop gain at 10 kHz is printed by the stability
bench beside the margin.

==================================  =========  ========  ========  =========
Parameter                           Limit      Typical   Slow      Fast
==================================  =========  ========  ========  =========
Output error, 10 mismatch draws     <= 3 %     0.38 %    0.32 %    0.56 %
Output error, 1.6/2.0 V, -20/105 C  <= 3 %     0.18 %    0.14 %    0.25 %
Phase margin, 0.1 mA                >= 45 deg  53.9 deg  57.1 deg  48.0 deg
Crossover, 0.1 mA                              2.85 MHz  2.89 MHz  2.56 MHz
Phase margin, 1 and 5 mA            >= 45 deg  54.4 deg  63.1 deg  46.3 deg
Phase margin, 20 mA                 >= 45 deg  60.2 deg  73.0 deg  54.4 deg
Crossover, 20 mA                               31.2 MHz  20.8 MHz  39.9 MHz
Loop gain at 10 kHz, 20 mA                     78.4 dB   59.5 dB   84.6 dB
Undershoot, 1 to 20 mA in 100 ns    <= 150 mV  112.3 mV  120.8 mV  110.2 mV
Undershoot at 1.6 V and 105 C       <= 150 mV  134.8 mV  147.3 mV  124.3 mV
Peak after the step up              <= 1.32 V  1.204 V   1.202 V   1.207 V
Peak after a release                <= 1.32 V  1.306 V   1.315 V   1.3224 V
PSRR, 10 kHz, 20 mA                 >= 40 dB   53.0 dB   46.0 dB   52.1 dB
Wake-up to 2 %, 5 mA                <= 5 us    3.23 us   3.68 us   3.00 us
Wake-up peak, 5 mA                  <= 1.32 V  1.204 V   1.202 V   1.209 V
Bias start-up                       <= 1 us    0.22 us   0.28 us   0.19 us
Quiescent current, 0.1 mA           <= 400 uA  212.0 uA
Quiescent current, 20 mA            <= 400 uA  298.7 uA
Powered-down current                <= 2 uA                        1.63 uA
Output noise, 10 Hz to 100 kHz      <= 80 uV   38.0 uV   36.4 uV   41.9 uV
==================================  =========  ========  ========  =========

The 0.1 and 20 mA wake-ups settle in 3.00 to 3.91 us at every corner, and
with the reference's source at 1 and 50 kOhm in at most 3.97 us. pgood
rises at most 5.00 us after en at 5 mA with either source, and at 5.30 us
for a part at the low edge of the accuracy window (1.172 V).

The whole circuit, with the sequencer on the kit's standard-cell transistors,
runs as four scenarios: a wake at 0.1 mA and a ramp to 5 mA (function), a
wake at 5 mA and a ramp to 20 mA (function_step), a wake at 20 mA, a ramp to
0.1 mA and sleep (function_release), and a re-wake of a half-charged domain
(rewake). The worst output error while pgood is high, leaving out 0.5 us
after each ramp, is given below, from the same run.

=================  ========  ========  ========
Run                Typical   Slow      Fast
=================  ========  ========  ========
function           0.13 %    0.17 %    0.48 %
function_step      0.13 %    0.17 %    0.75 %
function_release   0.64 %    1.00 %    0.87 %
rewake             0.12 %    0.46 %    0.26 %
=================  ========  ========  ========

The re-wake settles in 2.84, 3.06 and 3.12 us (typical, slow, fast) with
peaks of at most 1.252 V; the soft-start loop has the fast path's zero
(design notes 1.26).

The loop gain and load step below are from the same run, at typical, with
the core extracted. The function scenario below is
still the first cut's single run of 23.5 us, because the function benches of
this release write no waveform file.

.. image:: img/function.png

The loop gain below is T = (Ti Tv - 1)/(Ti + Tv + 2) from the stability
bench at typical.

.. image:: img/loop_gain.png

The load step below runs 1 to 20 to 1 mA, then 20 to 5 and 20 to 10 mA
releases, each edge 100 ns, at typical.

.. image:: img/load_step.png


6. Loop-gain measurement
========================

The loop is cut between the pass-device drain and the output node, with the
loop closed and its operating point unchanged (the injection sources are 0 V
and 0 A at DC). A voltage source in series with the cut gives the voltage
return ratio Tv, and a current source into the cut node gives the current
return ratio Ti, in two successive .ac runs. The loop gain follows from
Middlebrook's combination, equation 12 of "Measuring Loop Gain By Successive
Voltage And Current Injection At An Arbitrary Impedance Test-Point":

    T = (Ti Tv - 1) / (Ti + Tv + 2)

which holds whatever the impedance ratio at the cut. ledro.loopgain reads the
two runs, checks that the injections had the expected polarity (a reversed
source fails the run), and reports the lowest phase margin over all unity
crossings of T with its frequency.

7. Verification
===============

The benches below are plain ngspice decks, run by signoff at the typical,
slow and fast corners of the locked limits. The benches of the analog top
hold the enables with tie cells, because an operating point of the
sequencer's latches is not defined; the benches of the macro run the
synthesized sequencer on the kit's standard-cell transistors.

=================  ===========  =====================================================
Bench              Circuit      Analysis
=================  ===========  =====================================================
regulation         ldo_analog   .dc load sweep 0.1 to 20 mA, mismatch samples
stability          ldo_analog   two .ac runs, Middlebrook double injection, at 0.1,
                                1, 5 and 20 mA
psrr               ldo_analog   .ac on vin at 10 kHz, 20 mA
noise              ldo_analog   .noise 10 Hz to 100 kHz, sparse solver
load_step          ldo_analog   1 to 20 mA in 100 ns and back, then releases
quiet              ldo_analog   2 us at a constant 0.1 and 20 mA after a small kick,
                                mismatch samples
startup            bias_cell    enable edge, against a copy started by force
power_good         power_good   thresholds on a slow staircase, delay, currents
wakeup             ldo          transient from the en edge, at three loads and at
                                both ends of the reference's source impedance
wakeup_edge        ldo          wake-up of parts at both edges of the accuracy
                                window (an offset on the core's reference)
function           ldo          wake, 0.1 mA, ramp to 5 mA
function_step      ldo          wake, 5 mA, ramp to 20 mA
function_release   ldo          wake, 20 mA, ramp to 0.1 mA, sleep
rewake             ldo          re-wake of a half-charged domain
quiescent          ldo          supply currents after wake-up, less the load
powerdown          ldo          en low, clock running
vddl_absent        ldo          vin up with vddl at 0 V, then a vddl ramp in reset
=================  ===========  =====================================================

Sources have a real impedance: vin 0.5 Ohm (with 100 pF of rail decoupling
in the macro benches), vref 10 kOhm, and each logic input 10 kOhm and 20 fF
ahead of a kit buffer, with 10 fF of clock wire after the clock's buffer.
The load is a current source beside an ideal 400 pF that follows the output
below 0.1 V. The schematics carry the kit's wire-load element on their main
nets, and their junction areas are computed by the kit's MOS model from
width and finger count. The regulation core is simulated extracted from its
layout (section 8), the other blocks as schematics.

8. Layout
=========

layout/core.tcl draws the regulation core in Magic with the kit's device
generators: the devices of error_amp, gate_buffer and divider in seven rows,
each device in its own guard ring, so every N+ area has a substrate tie
within 20 um. Each net has a Metal4 track above or below a row as it needs,
and a net on more than one track gets one Metal5 column that joins them,
kept 0.7 um from every MIM. The input pair is one device, AABBBBAA in 10 um
fingers around the common tail with a dummy at each end; the amplifier's
mirror is ABBA in 2 um fingers with shorted dummies; the divider is one
array of 14 rppd units with a dummy at each end, interleaved so that both
legs share their centroid; the MIMs sit side by side in the bottom row. The
core measures 255.7 um by 226.6 um (57,942 um2) and passes the kit's DRC and
LVS in signoff/core.toml, where the planted fault divider_fb_via (a missing
Via3 on fb) fails LVS. scripts/kit_rules.py measures LU.b and the wide-metal
spacing rules on the same GDS.

.. image:: img/core_layout.png

The macro's runs in signoff/ldo.toml simulate this core extracted, with
the pass device, bias cell, level shifters and power_good as schematics
carrying their estimated wire loads. Summed over every capacitor on the net
in the extracted netlist of commit 4274269, the extracted wiring is 38 fF
on fb, 44 fF on drive, 19 fF on zero, 83 fF on boost, 48 fF on gsrc and
186 fF on gate. The fast corner's margin at 5 mA is most sensitive to
drive and gsrc: with all the capacitance on either net removed from the
previous core's extracted netlist, it rose by 14 and 4 deg (design notes
1.27). signoff/core.toml judges core_accuracy but marks
the row as schematic while those blocks have no layout (a pending row).

9. Limitations
==============

This release has the open items below. Each is a row of signoff/pending,
which CI prints.

- The output peaks 2.4 mV above 1.32 V after a 20 to 1 mA release at the
  fast corner (whole signoff run of commit 4274269, core extracted), and
  up to 1.358 V at the hot crossings (ss, 1.6 V, 105 C, design notes 6.2):
  the pass gate couples through Cz into the driver, and the pull-up is in
  triode at the peak (design notes 1.21).
- The fast path's pull-up rests at a current that follows the bias cell's,
  so the idle current at fast is above the project's own limits of 250 uA
  at 0.1 mA and 400 uA at 20 mA (design notes 1.22). The specification's
  quiescent limit, at typical, is met.
- power_good reads high for about 1 us after it is enabled, during BIAS;
  SOFT cannot end within that time, so no wake-up hands over on it (design
  notes 4.10).
- power_good sees under-voltage only, so pgood stays high through the tail
  of a release overshoot.
- At 0.1 mA the loop is conditionally stable: the phase of T comes within 4
  to 6 deg of -180 near 200 kHz, where |T| is still about 40 dB (design
  notes 1.24).
