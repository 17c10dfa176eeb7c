=========================================
Ledro capacitor-less LDO macro: datasheet
=========================================

1. Description
==============

Ledro is a capacitor-less PMOS low-dropout regulator hard macro on IHP SG13G2.
It regulates an accelerator's 1.2 V compute domain from a 1.6 to 2.0 V input
rail, at 0.1 to 20 mA, with the domain's own 400 pF of decoupling as its only
output capacitance. The domain is gated off between bursts, so the macro wakes
through a clocked sequence and reports power-good as a sequence timer.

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
                                   10 uA sink outputs
level shifter  level_shifter       cross-coupled hv PMOS latch with hv NMOS pull-downs
                                   (W_n/W_p = 4) on a shared footer, vddl-present detector
                                   with hysteresis; three copies
sequencer      sequencer           thermometer-coded state machine, 5-bit counter, two-flop
                                   synchronizers for en and reset, kit clock gate;
                                   12 flip-flops and 56 standard cells
core           core (SPICE)        error_amp, gate_buffer and divider
analog top     ldo_analog (SPICE)  core, pass device, bias cell, level shifters, wire loads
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
vref    input      0.6 V            reference, high impedance
clk     input      10 MHz           sequencer clock
rst_n   input      logic            asynchronous reset, active low
en      input      logic            wake request, asynchronous
pgood   output     logic            high once the sequence reaches ON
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
SOFT   24 cycles     1        1       0           0      reference ramps from fb, pass current bounded
ON     until en low  1        1       1           1      bound released
=====  ============  =======  ======  ==========  =====  ===========================================

The soft-start capacitor follows the feedback node while the regulator is
off, so a wake-up ramps from the output's present voltage and a quick
re-enable does not pull a charged domain down. pgood is a sequence timer. It
rises with full_drive and says nothing about the output's level by itself.

5. Performance
==============

The figures below are from `signoff run signoff/ldo.toml` as `.ci/run` ran
it on a clean clone of the first cut, on the schematic with junction areas
and estimated wire loads, at the three corners of the specification: typical
(tt, 1.8 V, 27 C), slow (ss, 1.6 V, -20 C) and fast (ff, 2.0 V, 105 C). No
block is drawn yet, so no figure is from an extracted layout. The undershoot
is the worse of two 1 to 20 mA steps. At typical the first gives 135.1 mV
and the second, which comes 3 us after a release while the output is still
at 1.210 V, gives 150.1 mV.

==================================  =========  ========  ========  =========
Parameter                           Limit      Typical   Slow      Fast
==================================  =========  ========  ========  =========
Output error, 10 mismatch draws     <= 3 %     2.30 %    2.52 %    2.51 %
Output error, 1.6/2.0 V, -20/105 C  <= 3 %     0.79 %    0.85 %    1.05 %
Phase margin, 0.1 mA                >= 45 deg  50.7 deg  59.8 deg  104.6 deg
Crossover, 0.1 mA                              0.61 MHz  0.77 MHz  0.07 MHz
Phase margin, 20 mA                 >= 45 deg  70.9 deg  95.9 deg  67.1 deg
Crossover, 20 mA                               1.89 MHz  0.97 MHz  2.75 MHz
Undershoot, 1 to 20 mA in 100 ns    <= 150 mV  150.1 mV  200.2 mV  185.4 mV
Peak after the step up              <= 1.32 V  1.411 V   1.204 V   1.520 V
Peak after a release                <= 1.32 V  1.3197 V  1.407 V   1.346 V
PSRR, 10 kHz, 20 mA                 >= 40 dB   45.3 dB   35.0 dB   50.4 dB
Wake-up to 2 %, 5 mA                <= 5 us    4.02 us   4.03 us   3.35 us
Wake-up peak, 5 mA                  <= 1.32 V  1.205 V   1.201 V   1.434 V
Bias start-up                       <= 1 us    0.21 us   0.27 us   0.18 us
Quiescent current, 0.1 mA           <= 400 uA  142.7 uA
Quiescent current, 20 mA            <= 400 uA  258.2 uA
Powered-down current                <= 2 uA                        1.17 uA
Output noise, 10 Hz to 100 kHz      <= 80 uV   273 uV    187 uV    313 uV
==================================  =========  ========  ========  =========

The whole circuit, with the sequencer on the kit's standard-cell transistors,
wakes, follows 0.1, 5, 20 and 0.1 mA, sleeps and wakes again from a
half-charged domain. Its worst output error while pgood is high, leaving out
each load ramp and the 2 us after it, is 1.62 % at typical, 3.32 % at slow
and 2.01 % at fast. The slow figure is a re-wake, where pgood rises with the
output at 1.160 V.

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

=============  ===========  =====================================================
Bench          Circuit      Analysis
=============  ===========  =====================================================
regulation     ldo_analog   .dc load sweep 0.1 to 20 mA, mismatch samples
stability      ldo_analog   two .ac runs, Middlebrook double injection
psrr           ldo_analog   .ac on vin at 10 kHz, 20 mA
noise          ldo_analog   .noise 10 Hz to 100 kHz, sparse solver
load_step      ldo_analog   1 to 20 mA in 100 ns and back, then releases
startup        bias_cell    enable edge, against a copy started by force
wakeup         ldo          transient from the en edge
function       ldo          wake, 0.1, 5, 20, 0.1 mA, sleep, re-wake
quiescent      ldo          supply currents after wake-up, less the load
powerdown      ldo          en low, clock running
vddl_absent    ldo          vin up with vddl at 0 V, then a vddl ramp in reset
=============  ===========  =====================================================

Sources have a real impedance: vin 0.5 Ohm (with 100 pF of rail decoupling
in the macro benches), vref 10 kOhm, and each logic input 10 kOhm and 20 fF
ahead of a kit buffer. The load is a current source
beside an ideal 400 pF, and during wake-up and power-down it follows the
output below 0.1 V. The schematics carry the kit's wire-load element on their
main nets, and their junction areas are computed by the kit's MOS model from
width and finger count. Every figure in this datasheet is from schematic
runs; no block is drawn yet.

8. Limitations
==============

The first cut has the open items below. Each is a row of signoff/pending,
which CI prints.

- After a step or ramp up, the droop boost overdrives the pass device. The
  output peaks at 1.41 V after the 1 to 20 mA step at typical (load_step,
  clean-clone CI run), and after a 0.1 to 5 mA ramp the overshoot shunt rings
  near 40 MHz between 1.15 and 1.38 V for about 200 ns (a copy of the
  function bench cut at 6.6 us, typical, schematic).
- The undershoot misses at every corner, at typical by 0.1 mV on the step
  that follows a release. PSRR and the release and wake-up peaks miss at the
  slow or fast corner, as the table in section 5 shows.
- At the slow corner, pgood can rise before a re-wake from a half-charged
  domain has settled, because it is a sequence timer.
- Output noise is about 3.5 times the stretch goal of 80 uV.
- No block is drawn. The regulation core's layout, its extraction and the
  extracted runs, the loop model, the sequencer's self-checking bench, reset
  test and OpenROAD flow, and the planted layout, model and logic faults come
  later.
