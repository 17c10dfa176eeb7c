======================================
Ledro design review: findings and runs
======================================

1. Findings
===========

The plan of the regulator was reviewed before design work, and a second
reading of the plan added case R2-1. The table below gives each finding with
its failing case, its severity, the fix as built and the row, bench or test
that covers it. Rows named here are in signoff/ldo.toml (project rows) or in
the locked limits (specification rows). The figures of the failing cases are
those of the review of the plan (time-stepped models and hand budgets), except
R2-1, which was read from the plan. The figures of the fixes are schematic
figures from the blocks' benches while they were designed (see the design
notes) and, for leakage, from the powerdown bench of the clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - DR1
     - 1 to 20 mA step in 100 ns at typical: the step starts on the 1 mA loop,
       and an amplifier that slews on a tail of a few uA left 170 to 720 mV of
       undershoot in time-stepped models, against 150 mV.
     - high
     - Droop boost in the gate buffer from the first circuit: a capacitive detector on vout (2 pF into a common-gate stage held at its operating point) whose current, past a threshold, is mirrored 1:8 into the amplifier output and taken back from the zero node, so its charge lands on Cz. It fires only while fb is below the ramped reference.
     - Row undershoot (bench load_step) at every corner; row model_undershoot
       (pending, the model is not built yet); project row boost_trip (detector trip within 20 ns of the ramp start)
   * - DR2
     - 20 mA at typical: the rppd divider and the input pair put a pole on fb
       near the crossover, which cost 18 to 63 degrees of margin.
     - high
     - A 8.2 um square MIM across the upper leg of the divider, matched to the fb-node capacitance with the amplifier and boost inputs on it: the ratio stays within 1% and 1.5 degrees to 50 MHz.
     - Row phase_margin at 20 mA (bench stability) at every corner
   * - DR3
     - 0.1 mA at typical: with a current-source load the output pole sits
       near 9 kHz, and the planned budget left 31 to 48 degrees.
     - high
     - Crossover and zero budgeted with the current-source load. The zero element follows the load (rppd in parallel with an NMOS triode biased by a floor plus a 1:1000 pass replica), and every bench loads vout with a current source.
     - Row phase_margin at 0.1 and 20 mA (bench stability) at every corner;
       every bench loads vout with a current source beside 400 pF
   * - DR4
     - Normal wake-up at 5 mA: every bias came from the pass current, which is
       zero while the pass device is off, so the pass device started 3.8 to
       20 us after en and the output overshot to 1.34 to 1.89 V.
     - high
     - Fixed 10 uA floors from the bias cell for the amplifier and the buffer; amplifier output preset to a driver replica during BIAS; anti-windup clamp on the amplifier output; soft-start reference that follows fb while off and ramps from there; soft-start bound of about 36 mA released by full_drive.
     - Rows wakeup_time and wakeup_overshoot (bench wakeup); project rows
       wakeup_time_load_ends and wakeup_overshoot_load_ends (0.1 and 20 mA),
       rewake_time and rewake_overshoot (bench function, re-wake from a
       half-charged domain)
   * - DR5
     - 20 mA at the fast corner: 15 uA of amplifier current cannot give
       200 uS of input transconductance.
     - medium
     - Amplifier and buffer budgeted at their measured currents; quiescent current measured on the macro with both supplies.
     - Rows quiescent_current (bench quiescent) and phase_margin
   * - DR6
     - ff, 2.0 V, 105 C, en low, clock running: a clocked synchronizer and a
       minimum-length pass device gave 1.85 to 2.8 uA against 2 uA.
     - high
     - Clock gate (the kit's sg13g2_lgcp_1) opened by en, so no flip-flop toggles in OFF. The pass device is 2 mm of 0.4 um hv PMOS, whose leakage at ff and 105 C is about 0.09 uA. The sequencer's own cell leakage is 1.08 uA there, against 0.1 uA in the plan.
     - Row powerdown_current (bench powerdown) at the fast corner
   * - DR7
     - vin at 1.8 V, vddl at 0 V: the level-shifter latches float and can
       enable the regulator with en low.
     - high
     - A vddl-present detector in each level shifter (diode-connected PMOS in series with a PMOS on vddl, against an NMOS on vddl, with hysteresis) cuts the latch's pull-down footer and forces out low and out_b to vin while vddl is absent.
     - Project rows vddl_absent_output and vddl_absent_current (bench
       vddl_absent: vin up with vddl at 0, then a vddl ramp with rst_n low)
   * - DR8
     - A bias cell whose start-up device never fires sits at leakage and is
       within 5% of its own end value at once, and a flat wake-up output
       passes an overshoot limit.
     - high
     - The start-up figure is taken against a copy of the bias cell started
       by force in the same deck. The wake-up figures are void unless vout
       ends within 3% of 1.2 V and holds its 2% band over the last 0.5 us.
       The function figure fails when pgood is high with vout outside 3%, or
       when pgood never asserts.
     - Row bias_startup (bench startup) with the planted fault
       bias_no_startup; rows wakeup_time, wakeup_overshoot, function_typical,
       function_corners
   * - R2-1
     - 20 to 5 mA release in 100 ns: the output overshoots, the loop turns the
       pass device off, and the output then falls at up to 12.5 mV/ns while
       still above 1.2 V. A boost that fires on slope alone drives the pass
       device towards 20 mA into 5 mA, and the cycle can repeat.
     - high
     - The boost is gated by a comparator that opens only while fb is 7 mV or more below the ramped reference, so it cannot fire while the output is above its target. An overshoot path (comparator and rising-slope detector into a 1:400 shunt on vout, gated the other way) and an unwind of the integrator take the output back down.
     - Project row release_recovery (bench load_step, 20 to 5 mA and 20 to
       10 mA releases); project rows release_dip (lowest output after the releases at least 1.164 V), release_overshoot (highest at most 1.32 V).
       Still open: the same overdrive after a step or ramp up, where the boost
       may fire because the output is below its target. Project rows
       step_overshoot (bench load_step) and ramp_overshoot and ramp_dip
       (bench function) hold it and are pending (design notes 1.14).

2. Review of the first cut
==========================

The first cut was reviewed as built, and the plan's revision was reviewed
again before the second round. The table below gives each finding with the
state of its fix in this release and the row, bench or run that covers it.
Figures named here come from the runs named in the design notes and in the
results table of the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R3-1
     - The droop boost, level gate, overshoot comparator and shunt,
       rising-slope path and unwind are thresholded switches outside the
       small-signal loop, and they ring after steps and ramps.
     - high
     - Built. The gate buffer holds no comparator or threshold: an
       exponential gate sink and a gate pull-up driven by AC-coupled
       weak-inversion sense devices, and an adaptive tail that grows the
       amplifier's single tail with the error (design notes 1.17 h, 1.20).
       The release peak at fast stays 10 mV over its project row after three
       attempts (design notes 1.21).
     - Rows undershoot, step_overshoot, release_overshoot (pending at
       fast), ramp_overshoot and ramp_dip, at every corner on the extracted
       core
   * - R3-2
     - A limit cycle that no row sees: mismatch sample 8 at 0.1 mA
       oscillates at 27 MHz.
     - high
     - Bench quiet built: 2 us at a constant 0.1 and 20 mA after a 2 pC
       kick, 10 mismatch samples at every corner. It found the first cut's
       limit cycles (161.5 mV at typical, 378.8 mV at fast); the class-AB
       core of R3-1 shows none (at most 0.05 mV peak to peak). Its idle
       current stays over the project rows at fast (design notes 1.22).
     - Project rows quiet_output, quiet_idle_light and quiet_idle_heavy
       (the idle rows pending at fast)
   * - R3-3
     - Amplifier offset set by its separate tails and small mirror through
       the degeneration: output sigma 14 to 17.5 mV.
     - high
     - Built. One tail for the 40/2 um pair, with no degeneration, and a
       4/8 um mirror; the adaptive tail current is common mode at rest, so
       the pair sets the offset (design notes 1.17 g and h). make mismatch
       runs 50 samples at typical.
     - Row vout_accuracy (10 samples, every corner, extracted core);
       project rows accuracy_budget_low and accuracy_budget_high; make
       mismatch
   * - R3-4
     - pgood is the ON state alone: it asserts during a slow re-wake with
       the output at 1.160 V.
     - high
     - power_good leaf: a resistor-ratio divider on vout against vref, a
       large-area comparator with a switched tap for hysteresis (cascoded,
       with an output clamp, design notes 4.12), and a down shifter to
       vddl. The sequencer synchronizes it, SOFT waits for it,
       and pgood follows it in ON through a deglitch. The slow re-wake reads
       0.97 % in the clean-clone CI run of commit e380b69. With the class-AB
       core the 5 mA wake-up at slow settles in 4.71 us; at 20 mA it does
       not settle by 7 us at slow (pending, design notes 4.9).
     - Rows function_typical, function_corners; project rows
       power_good_rise, power_good_fall, power_good_delay and the
       pgood_band rows of every macro bench
   * - R3-5
     - The function figure leaves out each load ramp and the 2 us after it.
     - medium
     - Each function run leaves out 0.5 us after a ramp.
     - Rows function_typical and function_corners, and the error rows of
       function_step, function_release and rewake
   * - R3-6
     - The leaf schematics are netlists typed out by a writer, with no wire.
     - medium
     - The writer, its scripts and its regeneration test are deleted.
       error_amp, gate_buffer, bias_cell, level_shifter and power_good are
       drawn with wires; pass_device and divider are written by short
       scripts beside them, whose output a test compares.
     - Reading of xschem/; tests/test_generated.py
   * - R3-7
     - CI passes its time-out on a loaded machine (function at fast).
     - high
     - The whole-circuit scenario runs as four benches (function,
       function_step, function_release and rewake), and the macro benches
       simulate the core's extraction with its parallel fingers merged,
       which halves their run time (design notes 3.16), with the KLU
       solver (design notes 3.18); CI runs both configurations at once.
     - .ci/run on a clean clone; run times in the README (24 min 1 s for
       commit a91055d, longest run 6.1 min with eight at a time)
   * - R3-8
     - regulation, stability, psrr and noise reach their operating point
       only through the transient fallback.
     - medium
     - The small-signal benches load vout with a current that follows the
       output below 0.1 V, as the macro benches do, which removed a false
       operating point with the output below ground (design notes 3.12 and
       3.13). With the core's merged extraction (design notes 3.16) the whole
       runs of signoff/ldo.toml give no transient-fallback note, and the run
       logs show each operating point reached by ngspice's dynamic gmin
       stepping. Which change removed the fallback was not isolated.
     - Signoff notes of those benches in the clean-clone CI run
   * - R3-9
     - PSRR 35 dB at slow and 20 mA.
     - high
     - Cause found: at ss, 1.6 V, -20 C and 20 mA the pass device sits at
       the knee of its output curve (design notes 1.18). Fixed by the loop
       gain at 10 kHz, 9 to 15 dB higher in the class-AB core, with no
       supply feed-forward; the stability bench prints the loop gain at
       10 kHz.
     - Row psrr at every corner on the extracted core; figure
       loop_gain_10khz_db
   * - R3-10
     - Wake-up overshoot at fast, and a soft-start that depends on the
       reference's source.
     - medium
     - The wake-up peak at fast is 1.209 V at 5 mA with the class-AB core,
       the soft-start bound of design notes 1.25 and the soft-start loop's
       zero of design notes 1.26. The soft-start RC (70 kOhm and 5 pF,
       design notes 4.13) is in series with the reference's source, so the
       wake-up is stated for a source of 1 to 50 kOhm and run at both ends,
       where it settles within 3.92 us and pgood asserts within 4.90 us
       (whole signoff run of commit 4ff7dde); with 50 kOhm at the
       crossing ss, 2.0 V, 105 C it settles in 4.38 us and asserts pgood at
       5.10 us (make crossings, design notes 6.2).
     - Row wakeup_overshoot; project rows wakeup_time_reference,
       wakeup_overshoot_reference and pgood_assert_wakeup
   * - R3-A
     - A linear derivative path cannot carry the step.
     - high
     - The charge case is written out (design notes 1.16): about 0.13 S
       within 20 ns of the edge. The fast path is the exponential gate sink
       of R3-1, not a linear path.
     - Row undershoot at every corner on the extracted core
   * - R3-B
     - A fast path's own loop can cross over above its poles, and its gain
       varies with load.
     - high
     - The stability bench reports the worst of every crossing of abs(T)
       with 1, and a margin row at 1 and 5 mA is added. It caught attempt g
       of the fast path at 17 to 19 deg.
     - Rows phase_margin and phase_margin_mid_load at every corner
   * - R3-C
     - A clock gate opened by en alone never leaves ON.
     - low
     - The clock gate stays open until the machine is at rest in OFF, as in
       the first cut.
     - Row powerdown_current
   * - R3-D
     - The power_good window can hang a good part in SOFT.
     - high
     - The window is 1.164 to 1.172 V. The measured thresholds are
       1.1682 V rising and 1.1668 V falling at typical, with sigmas of 0.75
       and 0.81 mV over 10 samples (whole signoff run of commit 4ff7dde).
       Parts at both edges of the window, 1.172 and 1.228 V, are run by
       bench wakeup_edge, with an offset on the core's reference inside the
       bench (offsets set again for the extracted core, design notes 4.8),
       and assert pgood at 5.20 and 4.40 us.
     - Project rows accuracy_budget_low and accuracy_budget_high,
       power_good_rise, power_good_fall, pgood_assert_edges and
       wakeup_time_edges
   * - R3-E
     - pgood's latency is not stated.
     - medium
     - The latency is 1.6 us (detector at most 1.3 us, 0.82 us at slow
       since design notes 4.12, then at most three clock cycles), stated in
       the datasheet, and every macro bench fails
       when pgood is high with the output outside 3 % for longer than that.
     - The pgood_band rows of wakeup, wakeup_edge, function,
       function_step, function_release and rewake

3. Later findings
=================

The table below gives a fault found after the reviews, by a run at a
crossing of the specification's ranges.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - 1 to 20 mA step at ss, 1.6 V, 105 C: 172.7 mV.
     - high
     - Wider droop sense, 56 um CSP, 1:6.5 sink, MUN in 10 um fingers
       (design notes 1.27).
     - Project row undershoot_hot; make crossings
