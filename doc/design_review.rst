======================================
Ledro design review: findings and runs
======================================

1. Findings
===========

The plan of the regulator was reviewed before design work, and a second
reading of the plan added case R2-1. The table below gives each finding with
its failing case, its severity, the fix as built and the row, bench or test
that covers it. Rows named here are in signoff/ldo.toml (project rows) or in
the locked limits (specification rows).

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
     - FIX_DR1
     - Row undershoot (bench load_step) at every corner; row model_undershoot
       (pending, the model is not built yet); COVER_DR1
   * - DR2
     - 20 mA at typical: the rppd divider and the input pair put a pole on fb
       near the crossover, which cost 18 to 63 degrees of margin.
     - high
     - FIX_DR2
     - Row phase_margin at 20 mA (bench stability) at every corner
   * - DR3
     - 0.1 mA at typical: with a current-source load the output pole sits
       near 9 kHz, and the planned budget left 31 to 48 degrees.
     - high
     - FIX_DR3
     - Row phase_margin at 0.1 and 20 mA (bench stability) at every corner;
       every bench loads vout with a current source beside 400 pF
   * - DR4
     - Normal wake-up at 5 mA: every bias came from the pass current, which is
       zero while the pass device is off, so the pass device started 3.8 to
       20 us after en and the output overshot to 1.34 to 1.89 V.
     - high
     - FIX_DR4
     - Rows wakeup_time and wakeup_overshoot (bench wakeup); project rows
       wakeup_time_load_ends and wakeup_overshoot_load_ends (0.1 and 20 mA),
       rewake_time and rewake_overshoot (bench function, re-wake from a
       half-charged domain)
   * - DR5
     - 20 mA at the fast corner: 15 uA of amplifier current cannot give
       200 uS of input transconductance.
     - medium
     - FIX_DR5
     - Rows quiescent_current (bench quiescent) and phase_margin
   * - DR6
     - ff, 2.0 V, 105 C, en low, clock running: a clocked synchronizer and a
       minimum-length pass device gave 1.85 to 2.8 uA against 2 uA.
     - high
     - FIX_DR6
     - Row powerdown_current (bench powerdown) at the fast corner
   * - DR7
     - vin at 1.8 V, vddl at 0 V: the level-shifter latches float and can
       enable the regulator with en low.
     - high
     - FIX_DR7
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
     - FIX_R21
     - Project row release_recovery (bench load_step, 20 to 5 mA and 20 to
       10 mA releases); COVER_R21
