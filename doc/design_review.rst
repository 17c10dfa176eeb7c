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
