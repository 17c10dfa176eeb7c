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
A droop detector on vout pulls the pass gate when the output falls fast and
below its target, so the large-signal step does not wait for the linear loop
(droop boost). Every bias that the loop needs to start is a fixed floor from
the bias cell, never the pass current alone.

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
error amp      error_amp           degenerated PMOS-input five-transistor OTA (two 2 uA
                                   tails, 340 kOhm between sources, Gm near 5 uS); PI network
                                   of a 2 pF MIM and the load-tracking zero element; supply
                                   feed-forward MIM into the mirror; anti-windup clamp;
                                   soft-start RC (100 kOhm, 5 pF); output preset in BIAS
gate buffer    gate_buffer         NMOS driver into a 1:200 diode slice of the pass device
                                   with a 20 uA floor; soft-start bound sized for 36 mA; pull-up
                                   to vin when off; droop boost; overshoot shunt (1:400
                                   mirror onto vout) with its comparator, rising-slope
                                   detector and integrator unwind
divider        divider             12 rppd units of 10 kOhm, six a leg, two dummies, 10 uA;
                                   8.2 um MIM across the upper leg
bias cell      bias_cell           constant-gm beta multiplier (K = 4, 37 kOhm rppd), start-up
                                   device switched off by a detector, enable switches, two
                                   10 uA sink outputs and a 1 uA sink for power_good
power good     power_good          under-voltage detector on vout against vref: rppd divider
                                   (10 kOhm units, 311 kOhm) with a switched tap for 2 mV of
                                   hysteresis, PMOS comparator of 160/5 um a side on a 3 uA
                                   tail, down shifter to vddl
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

The load-tracking zero is an rppd of 300 kOhm in parallel with an NMOS in
triode on the gate side of Cz. Its gate voltage is copied from a diode that
sits on the pass gate and carries a 2 uA floor plus a 1:1000 replica of the
pass current, so the zero rises with the load and stays within a factor of
a few of the crossover.
The droop boost senses vout through a 2 pF MIM into a common-gate stage and
injects its excess current into the amplifier output, taking the same current
back from the zero node, so the charge lands on Cz and stays after the boost
stops. A comparator lets it fire only while fb is at least 7 mV below the
ramped reference. The overshoot path is its mirror image and pulls vout down
through a 1:400 NMOS shunt while fb is above the reference.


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
shifters hold every enable off and the pass gate at vin, so a rail that comes
up first draws only leakage.

4. Wake-up and power-down
=========================

The sequencer steps through the states below at 10 MHz. en opens the clock
gate directly and is synchronized by two flip-flops, so no flip-flop toggles
while the macro rests in OFF. en low returns to OFF from any state within
three cycles, and OFF lasts at least four cycles.

=====  ============  =======  ======  ==========  =====  ===========================================
State  Length        bias_en  amp_en  full_drive  pgood  Analog condition
=====  ============  =======  ======  ==========  =====  ===========================================
OFF    until en      0        0       0           0      pass gate at vin, soft-start node follows fb
BIAS   12 cycles     1        0       0           0      bias starts, amplifier output preset
SOFT   24 cycles     1        1       0           0      reference ramps from fb, pass current bounded;
       and until                                         lasts until power_good is high
       power_good
ON     until en low  1        1       1           0/1    bound released; pgood follows power_good
=====  ============  =======  ======  ==========  =====  ===========================================

The soft-start capacitor follows the feedback node while the regulator is
off, so a wake-up ramps from the output's present voltage and a quick
re-enable does not pull a charged domain down. SOFT ends only when the
synchronized power_good is high, so an output that cannot reach its band (an
overload) stays in SOFT under the current bound with pgood low.

The power_good detector compares a divided copy of vout with vref. Its
thresholds are set by the divider's resistor ratio, and a switched tap gives
the hysteresis. In ON, pgood falls on the first clock edge after the
synchronized power_good falls, and rises after four consecutive in-band
samples, because the 2 mV hysteresis lets a settling output cross the
threshold several times. The table below gives the detector's figures at
typical on the schematic, from its own bench (power_good) in the clean-clone
CI run of this release, except the mismatch spread, which is from a 20-sample
run of the same bench made while the detector was designed.

=====================================  ============================
Figure                                 Value
=====================================  ============================
rising threshold                       1.1686 V
falling threshold                      1.1668 V
spread over 20 mismatch samples        0.66 mV sigma (output-referred)
delay, 1.2 to 1.160 V step             1.0 us (1.3 us at slow)
current from vin, enabled              4.1 uA, and 3.9 uA from vout
pgood latency                          1.6 us at most
=====================================  ============================

The pgood latency is the detector's delay plus at most three clock cycles
(two synchronizer flip-flops and the pgood register). Every macro bench
fails when pgood is high with the output outside 3 % of 1.2 V for longer
than the latency. The soft-start resistor is in series with the reference's
source, so the wake-up time depends on it: the wake-up rows hold for a source
of 1 to 50 kOhm, and the wake-up bench runs at both ends.

5. Performance
==============

The figures below are from `signoff run signoff/ldo.toml` as `.ci/run` ran
it on a clean clone of this release, on the schematic with junction areas
and estimated wire loads, at the three corners of the specification: typical
(tt, 1.8 V, 27 C), slow (ss, 1.6 V, -20 C) and fast (ff, 2.0 V, 105 C). The
regulation core is drawn, but these runs simulate its schematic. The
undershoot is the worse of two 1 to 20 mA steps, the second of which comes
3 us after a release. The loop gain at 10 kHz is printed by the stability
bench beside the margin.

==================================  =========  ========  ========  =========
Parameter                           Limit      Typical   Slow      Fast
==================================  =========  ========  ========  =========
Output error, 10 mismatch draws     <= 3 %     2.03 %    1.66 %    2.26 %
Output error, 1.6/2.0 V, -20/105 C  <= 3 %     0.79 %    0.85 %    1.05 %
Phase margin, 0.1 mA                >= 45 deg  50.9 deg  60.3 deg  104.9 deg
Crossover, 0.1 mA                              0.62 MHz  0.78 MHz  0.07 MHz
Phase margin, 1 and 5 mA            >= 45 deg  59.3 deg  65.1 deg  62.2 deg
Phase margin, 20 mA                 >= 45 deg  71.3 deg  96.2 deg  67.6 deg
Crossover, 20 mA                               1.88 MHz  0.96 MHz  2.74 MHz
Loop gain at 10 kHz, 20 mA                     49.7 dB   35.0 dB   50.6 dB
Undershoot, 1 to 20 mA in 100 ns    <= 150 mV  150.0 mV  199.4 mV  185.3 mV
Peak after the step up              <= 1.32 V  1.411 V   1.204 V   1.518 V
Peak after a release                <= 1.32 V  1.320 V   1.407 V   1.346 V
PSRR, 10 kHz, 20 mA                 >= 40 dB   45.3 dB   35.0 dB   50.4 dB
Wake-up to 2 %, 5 mA                <= 5 us    4.16 us   5.53 us   3.34 us
Wake-up peak, 5 mA                  <= 1.32 V  1.226 V   1.225 V   1.442 V
Bias start-up                       <= 1 us    0.22 us   0.27 us   0.18 us
Quiescent current, 0.1 mA           <= 400 uA  151.9 uA
Quiescent current, 20 mA            <= 400 uA  266.9 uA
Powered-down current                <= 2 uA                        1.53 uA
Output noise, 10 Hz to 100 kHz      <= 80 uV   273 uV    187 uV    313 uV
==================================  =========  ========  ========  =========

The whole circuit, with the sequencer on the kit's standard-cell transistors,
runs as four scenarios: a wake at 0.1 mA and a ramp to 5 mA (function), a
wake at 5 mA and a ramp to 20 mA (function_step), a wake at 20 mA, a ramp to
0.1 mA and sleep (function_release), and a re-wake of a half-charged domain
(rewake). The worst output error while pgood is high, leaving out 0.5 us
after each ramp, is given below. At slow the function run judges no instant,
because pgood falls in the ramp's dip and the run ends before it rises again.

=================  ========  ========  ========
Run                Typical   Slow      Fast
=================  ========  ========  ========
function           1.14 %    none      1.99 %
function_step      0.22 %    0.93 %    1.31 %
function_release   2.85 %    2.53 %    3.22 %
rewake             0.92 %    0.41 %    1.84 %
=================  ========  ========  ========

The curves below are from the first cut's clean-clone run at typical, whose
function scenario was one run of 23.5 us. They have not been redrawn from
the runs of this release.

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
ahead of a kit buffer. The load is a current source
beside an ideal 400 pF, and during wake-up and power-down it follows the
output below 0.1 V. The schematics carry the kit's wire-load element on their
main nets, and their junction areas are computed by the kit's MOS model from
width and finger count. Every figure in this datasheet is from schematic
runs. The regulation core is drawn (section 8) and judged extracted in its
own configuration, signoff/core.toml, but the macro's runs still simulate
its schematic.

8. Layout
=========

layout/core.tcl draws the regulation core in Magic with the kit's device
generators: error_amp, gate_buffer and divider as sub-cells of core, joined
by straight wires on fixed Metal4 tracks, with 1.2 um tracks for vin, vss and
vout. Every device has its own guard ring, so every N+ area has a substrate
tie within 20 um. The divider is one array of 14 rppd units with a dummy at
each end, interleaved so that both legs share their centroid, with its MIM
beside it. The amplifier's mirror is drawn ABBA in 1 um fingers with shorted
dummies. The input pair of this amplifier has a well for each device (each
body on its own source), so it cannot be interdigitated. The core measures
1378.5 um by 119.7 um (164,942 um2) and passes the kit's DRC and LVS in
signoff/core.toml, where the planted fault divider_fb_via (a missing Via3 on
fb) fails LVS. scripts/kit_rules.py measures LU.b and the wide-metal spacing
rules on the same GDS.

.. image:: img/core_layout.png

The extracted wiring on the high-impedance nets is 230 to 360 fF (fb
324 fF, drive 359 fF, zero 229 fF, gate 282 fF), against the 10 to 30 fF
estimated on the schematic. signoff reports core_accuracy at 0.655 % at
typical, 0.841 % at slow and 1.254 % at fast, but marks the row as schematic
while the pass device, bias cell, level shifters and power_good have no
layout (a pending row).

9. Limitations
==============

This release has the open items below. Each is a row of signoff/pending,
which CI prints.

- After a step or ramp up, the droop boost overdrives the pass device. The
  output peaks at 1.41 V after the 1 to 20 mA step at typical (load_step,
  clean-clone CI run), and after a 0.1 to 5 mA ramp the overshoot shunt rings
  near 40 MHz between 1.15 and 1.38 V for about 200 ns (a copy of the
  function bench cut at 6.6 us, typical, schematic).
- The undershoot misses at every corner, at typical by 0.1 mV on the step
  that follows a release. PSRR and the release and wake-up peaks miss at the
  slow or fast corner, as the table in section 5 shows.
- Output noise is about 3.5 times the stretch goal of 80 uV.
- The macro's runs simulate the core's schematic. With the extracted core
  in their place, the margin at 1 and 5 mA fell to about 15 deg and the slow
  regulation sweep lost convergence (a copy of the configuration, typical
  and slow), so the extracted wiring has to be taken into the design first.
- The power_good detector sees under-voltage only, so pgood stays high
  through the tail of a release overshoot (function_release, up to 3.32 %
  at fast).
- The loop model, the sequencer's self-checking bench, reset test and
  OpenROAD flow, and the planted model and logic faults come later.
