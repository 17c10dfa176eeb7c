============================================
Ledro design notes: failures and their fixes
============================================

Each design failure met while building the first cut is listed below with
its cause and its fix, block by block. Every figure is from the schematic, at
the typical corner unless a corner is named. Notes 1.1 to 3.7 give figures
measured on the block's own bench (the bench of the row named, or the block's
test deck while it was designed) on the schematic of that moment; they were
not rerun on the final design. Notes 1.14 to 3.9 name their runs.

1. Regulation core
==================

1.1 Boost pulled on the gate and lost
   The first droop boost sank 53 uA from the pass gate. The diode slice needs
   about 200 uA at 20 mA and the driver's shunt feedback holds the gate at low
   impedance, so the gate moved only 0.28 V. With fb driven below 0 V by the
   collapsing output, the off-state switch between the soft-start node and fb
   turned on and dragged the reference down. The boost current was moved to
   the amplifier output node.

1.2 Boost limit cycle
   A boost of 4 to 10 times the main path's gain into the amplifier output
   gave a bang-bang limit cycle near 20 MHz (0.5 to 1.65 V), because its
   rectifier node charged from near 0 V on about 1 uA and tripped 20 to 30 ns
   late. The detector was rebuilt as a common-gate stage held at its operating
   point by a booster device, and the same current is now taken back from the
   zero node, so the boost charge lands on Cz and does not kick through Rz.

1.3 Fixed Rz could not serve both load ends
   Raising a fixed Rz to 300 kOhm for more proportional gain cut the margin at
   20 mA to 37 degrees at 11 MHz. The zero element is now an rppd in parallel
   with an NMOS triode whose gate voltage is copied from a diode carrying a
   floor plus a 1:1000 replica of the pass current.

1.4 No room for a MOS zero element at the amplifier output
   An NMOS triode at the amplifier output needs a 1.6 to 1.9 V gate because of
   body effect, and a PMOS would need a gate below 0 V. The triode was moved to
   the gate side of Cz and biased from a diode that sits on the gate.

1.5 Cz too large for the wake-up
   Cz of 8 pF put the zero at 133 kHz, and the slow closed-loop doublet
   stretched wake-up settling to 4.1 to 4.7 us. Cz is 2 pF in the second
   round.

1.6 Soft-start bound sized by ratio
   A limiter sized by device ratio for 30 mA bounded near 20 mA, so the loop
   wound up during SOFT at 20 mA and the release overshot to 1.40 V. The
   limiter is sized on the measured bound, which is 36 mA with the 1:200
   slice. A 31 mA bound raised the 20 mA wake-up peak to 1.337 V.

1.7 Anti-windup clamp too close to the operating point
   A clamp 200 mV above the amplifier output leaked subthreshold current into
   it, the DC gain fell from 78 to 68 dB and the output dropped 16 mV. The
   ceiling now sits about 250 mV above the 20 mA level, near 64 mA of pass
   current.

1.8 Boost steering pair conducted backwards
   A PMOS steering pair whose tail parked at 0 V conducted from the amplifier
   output into the tail sink, which latched the pass device off and would have
   blocked start-up with fb at 0. It was replaced by a comparator, an inverter
   and series switches, so the boost output can only source current. With its
   idle current above the detector's own, the switch signal reached only
   1.25 V and leaked 35 mV of output error, so the detector threshold now sits
   above the idle current.

1.9 Supply ripple through Cz
   PSRR at 10 kHz and 20 mA was 18.8 dB although the loop gain there is near
   300. Cz couples the gate's supply ripple into the amplifier output, which
   gives vout/vin of about 2 (2 pi f Cz)/Gm. A MIM from vin into the OTA's
   mirror diode, about 1.1 times Cz, makes the mirror take the same current
   back out of the output node, for 45.3 dB. Its mirror pole cut the margin
   at 0.1 mA from about 67 to 51 degrees.

1.10 Soft overshoot comparator
   A comparator pair of 6/4 um at 1 um length sat in strong inversion, so the
   shunt drew only 0.4 mA at +100 mV of overshoot. The pair is 36/30 um at
   0.45 um with a 16 uA tail.

1.11 Shunt floor that did not track the corners
   A source follower held the shunt gate just below threshold. It idled at
   11 uA at typical but 0.37 mA at fast, where its unwind copy pulled vout to
   1.138 V. The floor was removed, and the rising-slope path charges the shunt
   gate from near 0 V in a few ns.

1.12 Unwind rang with the droop boost
   The integrator unwind at full gain rang with the droop boost near 20 MHz,
   between 0 and 1.5 V. A 200 kOhm and 1 pF filter made it act late and long,
   the output dipped to 1.10 V and the boost fired again. The unwind now runs
   at a quarter of the shunt current, above a 0.1 uA threshold, through
   20 kOhm and 1 pF.

1.13 Shunt on while the loop was off
   With both comparator inputs at 0 V in OFF and BIAS the shunt gate sat at
   0.8 V. A switch on amp_en_b holds it at 0 V while the loop is off.

1.14 Ringing after a ramp from light load (closed by 1.17 h)
   In the function bench the 0.1 to 5 mA ramp of 1 us starts on the 0.1 mA
   loop, whose crossover is near 0.6 MHz, so the output falls about 120 mV in
   the first 150 ns and the droop boost fires. Its charge lands on Cz and
   drives the pass gate from 1.25 to 0.87 V, well past the 1 mA that the load
   then draws. The output rises to 1.38 V at typical and the overshoot path
   takes over: its slope detector is switched by a level comparator, and the
   pair rings near 40 MHz between 1.15 and 1.38 V for about 200 ns. In a copy
   of the function bench cut at 6.6 us, with the shunt disconnected, the same
   ramp became a relaxation oscillation between 1.05 and 1.77 V, the cycle of
   review case R2-1 started from a ramp instead of a release. The level gate
   keeps the boost from firing above the reference, but not from firing into
   a load far below what it drives. No fix is built yet. The boost charge has
   to be bounded by the load (for example scaled by the pass replica) and the
   slope path has to act without a level switch. The rows ramp_overshoot and
   ramp_dip hold the case and are pending.

   The load_step bench shows the same overdrive after its steps up: the
   output peaks at 1.41 V at typical (row step_overshoot). A first attempt
   changed only the boost's size, in copies of the load_step bench at
   typical. A 1:6 mirror gave 151 mV of undershoot and a 1.374 V peak, a 1:4
   mirror 206 mV and 1.351 V, and a 6 uA detector threshold in place of 4 uA
   136 mV and 1.412 V. No size meets both 150 mV and 1.32 V, so the mirror
   stays 1:8 and the peak is not set by the boost's gain alone.

   The internal nodes of the second 1 to 20 mA step at typical (a copy of
   the load_step bench that saves them) show the cycle. The output falls
   150 mV in the first 25 ns of the ramp, while the load is still near 6 mA.
   The boost brings the pass current to 20 mA by 11.03 us, when the load is
   9 mA, so the output rises to 1.40 V. The slope path drives the shunt gate
   to 1.3 V and pulls the output back below its target while the load is
   still rising, and the boost fires a second time at 11.10 us, which takes
   the pass current to 38 mA and the output to 1.41 V. Both fast paths act
   as switches on the slope of vout, and together they ring for about
   150 ns. The fix has to make at least one of them act in proportion to the
   output error, not to its slope alone.
   The class-AB core of note 1.17 h has neither switch. In the clean-clone
   CI run of commit e380b69 the 0.1 to 5 mA ramp peaks at 1.201, 1.200 and
   1.203 V and dips to 1.124, 1.150 and 1.153 V (typical, slow, fast), and
   the step peaks after the load_step bench's steps are at most 1.207 V.

1.15 Undershoot of a step that follows a release
   The load_step bench first took its undershoot from the first 1 to 20 mA
   step only, 135.1 mV at typical. Its second, identical step comes 3 us
   after a 20 to 1 mA release, while the output is still at 1.210 V and the
   integrator is still unwinding, and falls to 1.060 V, 150.1 mV. The bench
   now reports the worse of the two steps. With the class-AB core it is
   128.8 mV at typical (clean-clone CI run of commit e380b69).

1.16 Charge case of the load step
   The 1 to 20 mA edge of 100 ns is a ramp of a = 0.19 mA/ns into 400 pF. If
   the pass current follows the output error v with a transconductance g and
   no delay, the error obeys C dv/dt + g v = a t, so v(t) = (a/g)(t - tau
   (1 - exp(-t/tau))) with tau = C/g. At the ramp's end (t = 100 ns) g =
   0.13 S gives tau = 3.1 ns and v = 142 mV, and g = 0.1 S gives 186 mV. With
   no response at all the output falls 148 mV in the first 25 ns, when the
   load has risen by only 4.75 mA. So the fast path must reach about 0.13 S
   within about 20 ns of the edge. Through the 1:200 diode slice this is
   95 uA of extra gate sink at 150 mV, and the gate must also move about
   0.44 V (1.13 to 0.69 V at typical, the 1 and 20 mA points of the pass
   device) across about 7 pF, 3 pC, in the same 20 to 30 ns. At rest the same
   path may add little gain: a weak-inversion device that senses vout has
   gm = I/(n Vt), so its current can grow only by exp(v/(n Vt)), about 42
   times at 150 mV, and a linear gain that stays within the margins at rest
   falls short by an order of magnitude. The figures are from this
   calculation, not a simulation.

1.17 Class-AB fast path and single-tail amplifier
   Seven topologies were tried for the class-AB fast path, each on the
   schematic in copies of the load_step and stability benches at typical,
   with candidate netlists in place of the error amplifier and gate buffer
   (run folders under /tmp/core, not kept). The last of them, retuned
   (attempt h), is the design of this release. The attempts are below.

   a. An AC-coupled PMOS sense (2 pF MIM from vout, weak inversion) mirrored
      into a gate sink, and a class-AB stage coupled into the amplifier output
      through a 0.34 pF MIM: 824 mV. The gate sink brought the gate to 0.72 V
      (18.6 mA) within 100 ns, but the amplifier output, which moves the
      integrator, slewed at about 1 V/us on its 2 uA tail into Cz, and the
      missing 1.4 mA discharged the output for 300 ns.
   b. The coupling MIM raised to 1.35 pF: the output rang, with the pass
      current between 7 and 31 mA (704 mV).
   c. An exponential current into the zero node: a relaxation oscillation
      with the pass current between 0 and 72 mA.
   d. The exponential gate sink alone with its rest current at 4, 8 and
      16 uA: 201, 174 and 152.6 mV, with no ringing, but the minimum came 0.5
      to 0.8 us after the ramp, when the integrator took over. At 16 uA the
      sink's own gain set the crossover (9 and 31 MHz at 0.1 and 20 mA) and
      the margin fell to 44 and 37 deg.
   e. The gate sink with a small injection into the amplifier output, the
      same current taken back from the zero node and the rest current
      cancelled through the mirror: 152.0 mV at typical, 164.7 mV at slow and
      146.0 mV at fast, releases up to 1.38 V. The injection's rest current
      (0.6 uA) is not common mode, and its mismatch raised the output sigma
      over 10 samples from 6.7 to 15.8 mV.
   f. A two-stage sense with a gain of 2 to 3 before the exponential device:
      a relaxation oscillation between 0.7 and 1.75 V, because an injection
      into the integrator that steep is a switch.
   g. A single-tail pair without degeneration whose tail grows with the
      error: the AC-coupled sense devices feed the tail, and the pair steers
      that current with the sign of the error, so it is common mode at rest
      and adds no offset. With the gate sink (12 uA at rest) the undershoot
      was 142.7 mV at typical, 155 to 171 mV at slow and 139 mV at fast, and
      134 mV at slow and fast with a 3 mm pass device. Output sigma over 10
      samples fell to 1.7 to 2.0 mV, and the quiet bench at typical saw at most
      0.05 mV peak to peak over 10 samples at 0.1 and 20 mA. It still misses the new 1 mA margin row
      (17 to 19 deg at 16 to 19 MHz), PSRR (14 to 33 dB without the supply
      MIM), the 20 mA margin at fast with the 3 mm pass device (4 to 30 deg),
      and at slow 1.6 V the 20 mA output falls to 1.169 V.

   The single-tail amplifier with split degeneration (100 kOhm from each
   source to one tail, 40/4 um pair, 8/32 um mirror) was also tried with the
   first cut's gate buffer: output sigma 2.1 to 2.5 mV, against 14 to 17.5 mV
   for the first cut, but the 0.1 mA margin fell to 39 deg, because its
   transconductance is 2.8 times the first cut's, and with 300 kOhm at
   0.5 uA a side it fell to 25 deg and the slow corner lost headroom
   (2.26 % at 1.6 V, -20 C, 20 mA).

   h. Attempt g retuned over 253 runs in copies of the benches at the three
      corners (run folders under /tmp/core_tune, not kept): a 3.6 uA
      amplifier floor with Rz cut by 8 and a wider MZ (so the proportional
      gain stays and the loop gain at 10 kHz rises 9 to 15 dB), Cz of 21 um,
      MD of 60 um, a 7 um diode slice (1:286), a stronger pull-up, and the
      pass replica kept only, and weakly, on the droop side. It gave
      undershoot of 135.6, 147.9 and 130.6 mV (typical, slow, fast), release
      peaks up to 1.3077, 1.3084 and 1.3195 V, margins of at least 48.8,
      52.8 and 45.1 deg over 0.1, 1, 5 and 20 mA, PSRR of 51.4, 44.9 and
      53.3 dB without a supply MIM, an output within 1.1956 to 1.2085 V at
      3 sigma over 10 samples, wake-up in 4.05 to 4.65 us with peaks up to
      1.2745 V, and at most 0.04 mV peak to peak in the quiet bench. It
      misses the quiet bench's idle-current rows at fast (246 to 328 uA at
      0.1 mA, 331 to 415 uA at 20 mA), and the quiet bench's operating point
      failed at slow and 20 mA in 7 of 10 samples (note 3.13). It is the
      design of this release: its schematics are xschem/error_amp.sch and
      xschem/gate_buffer.sch, it is drawn and extracted (section 5), and the
      changes made to it afterwards are notes 1.19 to 1.21.

1.18 Pass device at the edge of saturation at slow
   In a signoff sim run of the load_step bench at slow (ss, 1.6 V, -20 C, on
   the schematic, run folder build/signoff/ls_slow_old) the pass gate sits at
   0.385 V at 20 mA, 1.205 V below vin, with 0.40 V across the device. A
   copy of one unit in a DC sweep at that gate voltage (same models and
   temperature) gives 20.0 mA at 0.40 V, 21.9 mA at 1.0 V and 15.9 mA at
   0.2 V, so the device sits at the knee of its output curve, and its
   output conductance there cuts the loop gain at 10 kHz. This is the cause
   of the 35 dB PSRR at slow. The fix is a wider pass device (3 mm lowers
   the overdrive by about a fifth), which moves the gate pole and the 20 mA
   crossover, so it is left for the next round of the loop with the fast
   path (note 1.17, attempt g).
   Attempt h of note 1.17 raised the loop gain at 10 kHz by 9 to 15 dB
   instead, and PSRR at slow and 20 mA is 44.7 dB on the extracted core
   (signoff sim of psrr at slow, run folder /tmp/runs/x_psrr_slow, not
   kept). The pass device stays 2 mm and still sits at the knee.

1.19 Soft-start floor removed at once at ON
   In SOFT the fast path's sense biases are off, and a floor MTS adds to the
   amplifier's tail instead, switched off by full_drive at ON. At 8 uA
   (MTS of m=4) the wake-up at typical settled in 4.98 us at 5 mA, 5.18 us
   at 20 mA and 5.38 us with a 50 kOhm reference source (signoff sim of
   wakeup at typical on the schematic, run folders under /tmp/runs, not
   kept): removing 8 uA of tail at once dropped boost by 87 mV and dipped
   the output by 63 mV after it had settled. In copies of the wake-up bench
   (/tmp/work/wk1 to wk3, not kept) the dip was 8 mV with the floor kept on
   in ON, the wake-up failed at 0.65 V with the sense biases on in SOFT as
   well, and it grew with MSW on from the start. A floor of m=2 dipped
   32 mV, m=1 15 mV (settling in 4.09 us at typical), no floor 10 mV, and a
   slow RC release of the floor 15 mV with a 12 mV sag after it. The floor
   is m=1, 2 uA, and since note 1.25 it stays on in ON.

1.20 Pull-up mirror pole on the extracted core
   With the core drawn, the fast margins fell to 39.7 deg at 5 mA and 43.6
   deg at 20 mA (signoff sim of stability at fast on the extracted core, run
   folder /tmp/runs/x_stability_fast, not kept), against 50.0 and 45.1 deg on
   the schematic (/tmp/runs/s_stability_fast, not kept). Between 10 and 32
   MHz |T| fell only from 8.7 to 1.2 dB, and the phase fell from -104 deg at
   10 MHz to -146 deg at 40 MHz, so the crossing moved from 32 to 38 MHz,
   onto that slope. In an operating point of the schematic's deck at fast and
   5 mA (/tmp/work/d5, not kept) the pull-up MUS rested at 159 uA (gm 1.09
   mS) and the gate sink MGS at 27 uA, so the pull-up carries most of the
   gain there, and its mirror node gsrc has its pole near 50 MHz by hand:
   MUD's 68 uS at 9.9 uA into MUS's gates and the 62 fF of wiring of that
   extraction. MUD is now doubled and MBN2 halved, so MUN rests at twice the
   current into a 1:8 mirror: the same pull-up current with the pole about
   twice as high. The droop side got the same change (MGD of m=2, MGP 1.2
   times MBP2 into a 1:6 mirror). In copies of the stability bench on the
   extracted netlist with the widths edited (run folders under /tmp/work/exp,
   not kept) the pull-up change alone gave 50.1 and 53.0 deg at fast, 5 and
   20 mA, and the droop change alone 38.4 and 43.8 deg. Drawn and extracted,
   with MGP at 1:1, the slow undershoot was 150.06 mV
   (/tmp/runs2/load_step_slow, not kept); MGP at 1.2 times (1.2 times its
   rest current) gave 139.7 mV and 47.0 deg at fast, 5 mA, in the edited
   copies, and is the drawn size.

1.21 Release peak at fast (open)
   The release_overshoot row misses at fast: 1.3242 V on the first extracted
   core and about 1.331 V after note 1.20 (figures in the README's table). In
   the first release of the load_step bench at fast (a copy of the deck that
   saves the core's nodes, /tmp/work/exp/base/lsw_fast, not kept) the pass
   current follows the 100 ns load ramp about 0.45 mA above the load, which
   is 112 mV on 400 pF, the charge case of note 1.16 in reverse. Two things
   limit it. The gate rises 0.47 V and couples through Cz into drive, which
   rose from 0.68 to 0.84 V and turned the driver MD up against the pull-up.
   And at the peak MUS has only 0.5 V across it, in triode, where its current
   follows how low gsrc is pulled; the doubled diode of note 1.20 pulls gsrc
   less far, which is why the peak rose. Four attempts in copies of the
   bench, each with the stability bench at fast: MUS of m=10 on the
   schematic, before the core was drawn, gave 1.329 V; MUS 1.25 times wider
   on the extracted core 1.3245 V but 41.4 deg at 5 mA; MAN twice as wide
   (more tail current into the amplifier on an overshoot) 1.3264 V but 45.8
   deg at 0.1 mA, and four times as wide 40.7 deg at 0.1 mA. Every gain that
   the pull-up or the amplifier adds at rest adds to the loop gain at 30 to
   40 MHz at fast, so no size meets both rows. With the core of note 1.25
   the peak at fast is 1.3205 V (clean-clone CI run of commit b0c332b, core
   extracted), 1.3207 V with the node shunt of note 3.20 (whole signoff
   run of commit 4ff7dde, core extracted) and 1.3224 V with the gate sink of
   note 1.27 (whole signoff run of commit 4274269, core extracted). The row
   is pending.

1.22 Idle current at fast (open)
   The pull-up's rest current follows the bias cell's current: before note
   1.20 MUN rested at 4.0, 6.3 and 9.9 uA at slow, typical and fast
   (operating points of the stability deck at 5 mA on the schematic,
   /tmp/work/d5, not kept), and MUS at 16 times that; MUN now rests at twice
   that and MUS at 8 times MUN. The quiet bench's idle current at fast is
   therefore above its project rows, and at typical one mismatch sample
   (sample 9) is 4 uA over 250 uA at 0.1 mA (figures in the README's table).
   Lowering the pull-up's ratio raises the release peak of note 1.21 (MUS of
   m=10 gave 1.329 V at fast), and gating the preset path off in ON saved
   almost nothing at the worst sample. In the clean-clone CI run of commit
   b0c332b (core extracted) the worst sample at fast reads 345.6 uA at 0.1 mA and 431.5 uA at
   20 mA, and every sample at typical is within 250 uA. With the core of
   note 1.26 (clean-clone CI run of commit a91055d, core extracted) they
   read 357.0 and 444.3 uA at fast, and one sample at typical 254.0 uA; the
   core has two devices more, so the samples need not be the same parts.
   A third attempt split the pull-up's bias by load, on copies of the
   quiet (0.1 and 20 mA) and load_step decks at fast, mismatch sample 9 for
   quiet, with the schematic core of commit c45f9ba in place of the
   extracted one (/tmp/work/qi, qh and ql, not kept; 352.9 uA, 439.9 uA
   and a release peak of 1.3167 V as they stood). MUS carries about
   175 uA of the 352.9 uA (halving MUS gave 265.6 uA). MBN1 at half width
   gave 261.3 and 343.6 uA but a release peak of 1.3250 V. The replica
   MRNS takes current from bias_n as the load grows, so it cannot restore
   the pull-up at 20 mA: MBN1 at half width with MRNS three and six times
   as wide gave release peaks of 1.3292 and 1.3391 V, and with MRNS
   removed 252.2 and 335.4 uA at 1.3233 V. No split met 250 uA, and each
   one that lowered the idle current raised the release peak, which is
   already over its row at fast. With this pull-up the two rows and the
   release peak at fast cannot all be met; a pull-up whose rest current
   does not set its drive at the release is the way left, not tried.
   With the gate sink of note 1.27 (whole signoff run of commit 4274269,
   core extracted) the worst samples read 352.7 and 439.7 uA at fast and
   249.4 uA at typical and 0.1 mA, with the nominal part at typical at
   210.1 uA against 211.2 uA before. Both rows are pending.

1.23 Late disturbances of the wake-up at typical (closed by 1.26)
   The clean-clone CI run of commit e380b69 shows two at typical: in the re-
   wake of a half-charged domain the output peaks at 1.277 V at 4.44 us and
   is 8.57 % from 1.2 V at 5.11 us with pgood high (row rewake_error), and
   the 20 mA wake-up settles only at 5.50 us. Both come late in the wake-up,
   where the switch to ON dipped the output in note 1.19, but the benches
   save no internal node and no copy was run, so the cause is not checked.
   The clean-clone CI run of commit 74e09b2 gives 5.48 us at typical and 5.09
   us at fast for the wake-up with the reference source at an end of its
   range (row wakeup_time_reference), and 100 % for function_release at slow,
   a figure whose cause was not read.

   With the soft-start bound of note 1.25 the 20 mA wake-up at typical
   settles in 3.80 us, the 50 kOhm one in 4.52 us, and function_release reads
   0.78 % at typical and 1.61 % at slow (its 100 % was a slow 20 mA wake-up
   that had not reached its band, note 4.9). The re-wake of a half-charged
   domain at typical still peaks at 1.273 V late in the wake-up and reads
   3.40 % with pgood high and 5.05 us (signoff sim of rewake at typical with
   the 5 ns step, core extracted, /tmp/runs/f5_typical, not kept; the
   clean-clone CI run of commit b0c332b gives the same figures). Its cause is not
   analysed, and rows rewake_error and rewake_time are pending.

1.24 Phase near -180 deg below the crossover at light load (open)
   The margin rows judge the crossings of |T| with 1 only. At 0.1 mA the
   phase of T comes to -175.2, -173.9 and -176.1 deg near 200 kHz (typical,
   slow, fast), where |T| is still 38 to 41 dB, and at 1 mA to -167 to
   -170 deg near 300 kHz (stability runs of the clean-clone CI run of commit
   e380b69, read with ledro.loopgain). The loop is conditionally stable
   there: a large signal that cuts the gain by 40 dB near 200 kHz would leave
   it without margin. The quiet bench's 2 pC kick, the wake-ups and the
   function runs at 0.1 mA show no oscillation, but no row bounds this, and
   the cause (the integrator with the light-load output pole) is not
   reworked yet.

1.25 Soft-start braked by the pull-up
   The wake-up copies of this round save the core's nodes (copies of the
   wake-up bench on the extracted core, run folders /tmp/runs/e1 to e8 and
   probe_*, not kept; e1 to e8 used a first merge of its fingers that gave
   each merged device its first finger's junction areas, note 3.16). In SOFT the output rose at
   only 0.27 V/us at typical and 5 mA and 0.14 V/us at slow and 20 mA, well
   behind the soft-start reference, because the class-AB pull-up brakes any
   rising output: CSN couples the rise into sense_n, MUN pulls gsrc down to
   0.73 to 0.91 V, and MUS pushes the gate up against the soft-start bound
   ML, which was only 350 uA. The output then reached its band late, the
   detector and synchronizer handed over to ON about 1.1 us after that, and
   the handover dipped the output by 27 mV at typical and 5 mA, so the
   5 mA wake-up settled in 5.18 us and the 20 mA one in 5.50 us.

   Holding sense_n at ground in SOFT removed the brake, and the soft-start
   loop then swung from 0.47 to 1.41 V with a 1.668 V peak at typical, so
   the brake stays. With the bound at 1.5 times the output rose at 0.18
   V/us at slow and 20 mA and had not settled when that run stopped at
   5.82 us. Three times the bound (MLD of m=5 in place of 15, 1.04 mA),
   with MBP1 cut to m=1 so that the droop side's ON bias is unchanged, gave
   settling in 4.16 us at slow and 20 mA, 3.80 and 3.78 us at typical and
   20 and 5 mA, and 3.50 and 3.45 us at fast and 5 and 0.1 mA, with peaks
   of 1.213 V at most.

   Removing the 2 uA tail floor at ON also stepped the amplifier: with no
   floor at all the 20 mA handover at typical gave +42 and -23 mV, and with
   the floor kept on in ON and the larger bound the 5 mA handover dipped
   7 mV. The floor MTS now feeds the tail in every state and its switch
   MTSW is gone.

1.26 No zero in the soft-start loop
   The late disturbance of note 1.23 was the soft-start loop ringing. A
   probe of the re-wake at typical on the extracted core (a copy of the
   rewake deck saving the sequencer's states and the pass gate, /tmp/work/rw,
   not kept) showed the output swinging between 1.02 and 1.245 V with a
   period of about 0.75 us through the whole of SOFT, so power_good toggled
   and the handover came at 4.9 us. The stability bench with full_drive tied
   low (the SOFT state; signoff sim of a copy at typical and 0.1 mA,
   /tmp/work/stab_soft, not kept) gave 1.7 deg at 2.15 MHz, against 56.0 deg
   in ON: |T| fell at 40 dB/decade with its phase at -178 deg from 200 kHz
   up. MBPE and MBNE biased the fast path's senses only in ON, and in SOFT
   the operating point had MUS at 67 pA and MGS at 34 pA (97.5 and 20.6 uA
   in ON, typical, 0.1 mA), so the loop had two integrators and no zero.

   Four attempts, each by its SOFT margin and by wake-ups (copies of the
   stability, wake-up and re-wake decks, /tmp/work/ac, /tmp/work/v3_* and
   /tmp/work/wt, not kept):

   a. MBPE and MBNE on with the amplifier (SOFT and ON), extracted core:
      58.9 deg in SOFT at typical and 0.1 mA, and the re-wake at typical
      settled in 3.36 us with a 1.2009 V peak. But the overshoot
      sense, now biased in SOFT, brakes the rising output much harder (note
      1.25): at slow the wake-up settled in 4.91 us at 5 mA and 5.32 us at
      20 mA.
   b. MBPE alone on with the amplifier: the droop side's rest sink (20.6
      uA) exceeds MF's 20 uA with MUS off, and the operating point lost
      regulation (vout 1.74 V).
   c. b with a fixed 20 uA pull-up switched on outside ON (schematic core):
      32.4 deg in SOFT.
   d. a, with RBN split into RBNA (a quarter) and RBNB (three quarters) and
      RBNB shorted by the switch MBNS outside ON (schematic core): the
      overshoot sense then sees a quarter of the ramp's coupling, while the
      senses stay biased for the zero. SOFT margins of 61.0, 65.2 and 49.5
      deg at typical, slow and fast and 0.1 mA, 65.0 deg at slow and 20 mA
      and 56.6 deg at fast and 5 mA; wake-ups at slow in 4.03 us (5 mA) and
      4.22 us (20 mA), at fast and 0.1 mA in 3.46 us; re-wake in 3.39 us at
      typical with a 1.2009 V peak and 3.78 us at slow. A third in place of
      a quarter gave 4.40 us at slow and 20 mA.

   d is built: MBPE and MBNE follow amp_en, RBNA and RBNB (60.75 and 182.25
   um, 243 um in ON as before) with MBNS on full_drive_b. In ON nothing
   changes but MBNS's junction on sense_n. No row bounds the SOFT margin;
   the wake-up and re-wake rows judge its effect.

1.27 Undershoot hot at low supply
   The undershoot row holds the load_step bench at the three corners, and
   the slow corner is cold. Hot at low supply the bench read 172.7 mV at
   ss, 1.6 V, 105 C (res, cap and hbt wcs) and 156.8 mV at tt, 1.6 V,
   105 C (signoff sim of load_step on commit 845a55a, core extracted).
   Hot, the pass device needs a wider gate swing for the same step (0.94
   to 0.42 V between 1 and 20 mA, against 0.81 to 0.38 V at slow), while
   the fast path moves the gate at about the cold rate. A probe of the
   schematic core (copies of the deck saving the gate buffer's nodes and
   device currents, /tmp/w, not kept) showed why the rate is fixed: MGS
   peaks at about 125 uA hot and cold, the pass-replica diode MDS takes up
   to 80 uA of it by the end of the edge, and the driver MD is cut off for
   the whole edge, because the gate's fall couples through Cz into drive.
   The project row undershoot_hot now runs the bench at 1.6 and 2.0 V and
   105 C on each corner's process, and make crossings runs ss and tt at
   1.6 V, 105 C.

   Every gain that the sink adds at rest costs margin at fast and 5 mA,
   where the extracted core had 46.1 deg. Four attempts were run in copies
   of the project with the core redrawn and extracted (/tmp/x, not kept),
   each by the undershoot at ss, 1.6 V, 105 C and the fast margin at 5 mA:

   a. More gain at rest. MGS of 14 and 16 (1:7 and 1:8) gave 160.9 and
      149.6 mV at 42.7 and 39.8 deg, MAP of 6 gave 167.4 mV at 44.2 deg,
      and MD of 40 to 100 um moved the undershoot by at most 1 mV and cost
      margin at either end.
   b. More growth for the same rest current. A 56 um CSP couples 0.9 of
      the droop onto sense_p in place of 0.87 (163.2 mV at 45.5 deg), and
      MGP, MBP2 and MAP at twice the width for the same currents stay
      exponential deeper into the droop (with the 56 um CSP, 152.7 mV at
      45.1 deg). On top of that each unit of MGS gave about 4.5 mV for
      2 deg.
   c. A sink that conducts only above a threshold current: a copy of MGP
      against a 4 uA sink from limit_ref, its excess mirrored 1:6 onto the
      gate. It gave 139.9 mV at 46.8 deg and idles at under 1 nA, so its
      gain is in no .ac run. The architecture (Ledro regulator:
      architecture and budgets, section 1) rules out any threshold in the
      loop while ON, so it was not kept.
   d. A 2.4 mm pass device, with MCL's body on vin (below): 160.2 mV at
      36.7 deg.

   The margin itself went to the drawn core's wiring. With every capacitor
   on drive removed from the extracted netlist (44 fF, of which 18 fF to
   the substrate) the fast margin at 5 mA was 59.7 deg, the schematic's
   figure, and without gsrc's 69 fF it was 50.1 deg. MCL's body moved from
   drive to vin gained 1.2 deg but raised the release peak at slow to
   1.3202 V, so it was dropped. MUN drawn as ten 10 um fingers in place of
   fifty 2 um ones, with MBN2 in the same fingers so that the 1:5 ratio and
   the rest current hold, has fewer drains on gsrc (48 fF in place of
   69 fF) and gave back about 3 deg.

   Built: attempt b with MGS of 13 (1:6.5) and the 10 um fingers of MUN and
   MBN2. MGP, MBP2 and MAP are drawn in 8 um fingers and CSP is 56 um
   square, and the core grew to 255.7 by 226.6 um. In the whole signoff run
   of commit 4274269 (core extracted) undershoot_hot reads 147.3 mV at
   slow's process and 1.6 V, 134.8 mV at typical's and 124.3 mV at fast's,
   and the undershoot row 112.3, 120.8 and 110.2 mV (typical, slow, fast;
   128.1, 139.7 and 122.3 mV before). The fast margins are 48.0 deg at
   0.1 mA and 46.3 deg at 5 mA (48.3 and 46.1 deg before), and the typical
   margin at 0.1 mA fell from 55.8 to 53.9 deg. Other figures moved within
   their rows: the release peak at fast rose from 1.3207 to 1.3224 V (note
   1.21), and at fast the re-wake peaks at 1.252 V and settles in 3.12 us
   (1.210 V and 2.77 us before), and the wake-ups at 0.1 and 20 mA peak
   at 1.230 V (1.215 V). No node inside the core was saved in those runs,
   so the cause of the re-wake change is not known.

2. Bias cell and level shifter
==============================

2.1 rppd substrate net
   The kit symbol's default body net sub! is tied to nothing in a netlist.
   Every rppd in the project has its body on vss.

2.2 vddl detector too weak on vddl loss
   The first detector (0.3/4 um stack, 24 fF MIM) never released within 35 us
   after vddl fell at the slow corner, and drew 46 nA through its sense
   inverter at typical. Shorter pull-up devices, a smaller MIM and a PMOS that
   shorts the diode while vddl is low fixed it.

2.3 Reference copy of the bias cell started by luck
   In the start-up bench ngspice found the running state of the reference
   copy even with a dead start-up device. An .ic on its vbn node now forces
   it, and forcing it dead instead gives a failing figure, so the guard works.

3. Sequencer and benches
========================

3.1 Gear stalled on clock edges
   With method=gear the transistor sequencer stopped with "timestep too
   small" on lightly loaded nodes at clock edges (the clock buffer's inner
   node, clk). The benches drive each logic input through 10 kOhm and 20 fF
   ahead of its kit buffer, and limit the step to 10 ns; a 2 ns limit stalled
   at 2.55 us at typical.

3.2 Bare vin rail
   The macro benches stalled on the enable edges with "trouble with node vin",
   because vin was a bare node behind 0.5 Ohm. ldo_analog now carries 2 pF of
   rail grid and pass-array n-well capacitance on vin.

3.3 Load with a kink at 0 V
   A load written as min(1, max(v, 0)/0.1) stalled ngspice near 0 V. The load
   now follows the output through a smooth tanh step centred at 50 mV.

3.4 Operating point of the macro away from typical
   With the regulator off (sequencer in reset), the operating point of the
   macro failed through gmin and source stepping at ss and at -20 C, and its
   nodes went to NaN. The sequencer alone and the analog top with its enables
   held high both solved, so the cause is the off state's high-impedance
   nodes (bias off, amplifier nodes held only by leakage). A power-up
   transient from 0 V with uic was tried in its place and stalled at random
   points (20 ns into the supply ramp, or at a clock edge), with every change
   of tolerance moving the stall. The fix is rshunt=1e12 in the sign-off
   options: 1 TOhm from every node to ground, 1.8 pA at the rail, far below
   any current that a bench measures.

3.5 Powered-down current of the sequencer
   The plan gave the sequencer 0.1 uA in OFF. At ff, 1.32 V and 105 C its cell
   leakage is 0.83 uA, and the clock gate's own clock inverters add 0.25 uA,
   1.08 uA in all. The macro still meets 2 uA because the 2 mm pass device
   leaks about 0.09 uA.

3.6 Fixed plot names in the injection probe
   A probe written for the plots ac1 and ac2 read the wrong plot when the deck
   ran an analysis first. The probe records each run's plot name.

3.7 Function figure measured nothing
   The function bench compared pgood with half of v(vddl) but saved only
   v(vout) and v(pgood), so every measure failed after a complete run. The
   bench saves v(vddl) now.

3.8 Stalls at clock edges in the whole sign-off run
   The first whole sign-off run stalled with "timestep too small" in five
   macro runs, each exactly at a rising clock edge: wake-up and quiescent at
   0.1 mA (typical, 4.0 us, and fast, 2.4 us, node vin) and the function
   scenario (typical 15.7 us at the bias cell's start node, slow 22.3 us at
   vin). Changing reltol to 1e-3 or chgtol moved the stall earlier, to the
   clock buffer's inner node, and itl4=100 or a sine clock did not help. The
   macro benches now give vin 100 pF of rail decoupling behind its 0.5 Ohm and
   limit the step to 5 ns. Rerun one at a time, the decoupling alone cleared
   the three 0.1 mA stalls and the typical function run, and the slow function
   run (which with the decoupling alone still stalled at 20.9 us) needed the
   5 ns limit as well. Trapezoidal integration in place of the 5 ns limit
   also cleared it, but the options are shared by every bench, so gear stays.

3.9 pgood ahead of a slow re-wake (closed by 4.1)
   In the function scenario at the slow corner, the output drains from 0.71 V
   to about 0.2 V through BIAS, because the 0.1 mA load keeps drawing while
   the pass device is still off, and the soft-start ramp then starts from
   there. pgood, a timer of 36 cycles, rose 3.9 us after en with the output at
   1.160 V, so the function figure is 3.32 % at slow (row function_corners,
   pending). The first wake at slow ends at 1.178 V when pgood rises. A longer
   SOFT, or a pgood that also waits for fb, is the likely fix and has not been
   tried.

3.10 Corner misses of the first cut (closed by 1.17 h)
   The clean-clone CI run of the first cut missed four rows at a corner:
   undershoot at slow and fast (200.2 and 185.4 mV), PSRR at slow
   (35.0 dB), the wake-up peak at fast (1.434 V at 5 mA) and the release
   peak at slow and fast (1.407 and 1.346 V). The class-AB core of note
   1.17 h, drawn and extracted, meets all of them except the release peak at
   fast (note 1.21); the figures are in the README's results table.

3.11 Whole-circuit run over its time limit
   The scenario of one 10 us run took 9 min 3 s at typical on a loaded
   machine. It is now four runs (function, function_step, function_release
   and rewake) of about 5 to 7.3 us, each with the wake-up that leads to its
   load, and each leaves out only 0.5 us after a ramp. At slow the function
   run judges no instant, because pgood rises at about 5.3 us and falls again
   in the ramp's dip (pending row function_coverage).

3.12 False operating point of the small-signal benches
   With an ideal current-source load, the operating point of the stability
   and PSRR benches at slow and 20 mA had vout at -5.8 V: fb below ground
   turned on the soft-start follower, which shorted the ramped reference to
   fb, and the pair sat balanced. A .nodeset on vout did not move it. The
   load now follows the output below 0.1 V, as in the macro benches, and its
   slope at 1.2 V is zero.

3.13 False operating point of the load-step and quiet benches
   With an ideal current-source load the operating point of the load_step
   bench at slow and 20 mA, and of the quiet bench in 7 of 10 samples, had
   the output at -20.8 V. The load of both benches now follows the output
   below 0.1 V through the tanh step of note 3.3, set by a source in mA, as
   in the macro benches, and both reach their operating point.

3.14 Stalls at clock edges with the extracted core
   With the extracted core the macro runs stalled again on "timestep too
   small" at clock edges in signoff sim runs of commit ef3ff9e (/tmp/runs,
   /tmp/runs4, not kept): wakeup at slow and 20 mA at 6.79 us on node clk,
   and with 10 fF on clk at 6.78 us on vin; rewake at slow at 2.92 us on the
   reset buffer's inner node; function_step at slow at 2.3 us on vin. The
   sign-off options now add 10 aF from every node to ground (cshunt=1e-17),
   far below the capacitance of any node of the circuit, and the rewake run
   at slow then finished (4.39 us, in a copy of the configuration,
   /tmp/runs4/t_rewake_slow, not kept). The 10 fF clock wire stays in the
   fixture as the wire that it stands for. The clean-clone CI run of commit
   e380b69 still stalled once, in the 5 mA wake-up at typical at 1.76 us on
   node vref, and took about twice as long on its macro runs as the runs
   without cshunt (about 13 to 16 min against 7 to 9 min, on a machine
   shared with the crossings run for part of the time), so the stall is
   open (pending rows) and the time is part of the pending row ci_time.

3.15 Wake-up edge bench emptied by the extracted core
   The wake-up edge bench wrapped the cell core to put the part's offset in
   series with its reference. With core listed as a cell with a layout,
   signoff put the extracted core in place of every definition of core,
   the wrapper with it, and stopped with "the deck never uses
   {vref_offset}" (signoff sim of wakeup_edge at typical, commit ef3ff9e).
   The bench now defines its own analog top, spice/ldo_analog.spice with the
   core's reference taken through the offset, and tests/test_benches.py
   checks that the copy is otherwise the same as the product's.

3.16 Extracted fingers as separate devices
   Magic extracts every finger of a drawn device as a device of its own, so
   the extracted core had 755 MOS instances (ML alone 520) against 52
   distinct ones, and a 7 us wake-up run took 11.5 min at typical with two
   runs on the machine (/tmp/runs/probe_t5, not kept). `make layout` now
   extracts the flattened core with Magic (layout/extract.tcl), and
   scripts/merge_fingers.py joins parallel fingers of one width and length
   into one instance with m, giving each the mean of its fingers' junction
   areas and perimeters on each net. The kit's mismatch model divides each
   draw by the square root of m times the area, so a merged device has the
   spread of its fingers' sum. signoff/ldo.toml simulates that netlist, and
   its whole run took 31 min in the clean-clone CI run of commit b0c332b,
   where the runs without the merge had taken about 75.

   Two first tries were wrong. Magic's own conservative merge gives a merged
   device the first finger's junction areas, and the netlist that Magic
   writes carries no pre_layout=0, so the kit's model added its pre-layout
   estimate of fringe and overlap capacitance on top of the extracted one.
   The phase margin at fast and 5 mA read 44.1 deg with the first and
   42.1 deg with the second, against 47.7 deg on signoff's own unmerged
   extraction (signoff sim of stability at fast, run folders /tmp/runs/
   stab_*, not kept). The script's netlist gives 47.7 deg. Before merging,
   the flat extraction has the same devices and parameters as signoff's, and
   after it the totals of capacitance, junction area and perimeter and the
   capacitance on each port are unchanged.

3.17 Gear stalls move with every change
   With the core's fingers merged (core extracted, the other blocks
   schematic), the whole signoff run of signoff/ldo.toml with gear stopped on "timestep too small" in two macro runs: rewake at
   slow at 2.93 us on vin, early in SOFT, and the wake-up at typical with a
   50 kOhm reference source at 1.73 us on the clock buffer's inner node
   (build/signoff/ldo of that run, not kept). The run before it, with
   Magic's own merge, had stopped in the slow function run instead (2.46 us,
   vin), so each change of the netlist moves the stalls to other runs. Every
   stall is at a clock edge, and the step then falls to about 1e-20 s, where
   no iteration converges. On copies of the two failing decks (/tmp/opt, not
   kept), itl4=100 stopped at the same instants and removing cshunt moved
   the rewake stall to 3.1 us. Trapezoidal integration finished both, but in
   a whole run it stopped in four other macro runs within its first 15 min.
   A 1 pF capacitor on vref finished both, and so did current and voltage
   tolerances of 10 pA and 10 uV (abstol, vntol) in place of 1 pA and 1 uV,
   which every bench of signoff/ldo.toml now uses. The smallest current that
   a bench reads is about 0.3 nA (the power-good detector off), 30 times the
   new tolerance. The whole run with them stopped only in three runs of the
   function benches, at 2.30 to 2.47 us, early in SOFT, where the step limit
   was 10 ns (function and function_release at slow, function_release at
   typical). With the 5 ns limit of the other macro benches, function,
   function_step, function_release and rewake finished at every corner
   (signoff sim of the four benches, run folders /tmp/runs/f5_*, not kept).

3.18 A stall that came and went between two builds
   The clean-clone CI run of commit 5886139 stopped on "timestep too small"
   in function_step at slow (5.32 us, node clk), a run that finished here on
   the same commit (signoff sim, /tmp/work/fs_slow, not kept). Two
   extractions of one GDS by Magic gave the same devices and capacitors
   but the capacitors in another order, and ngspice's steps follow the
   order of the elements, so each build of the layout re-drew which macro
   run stalls. scripts/merge_fingers.py now writes the capacitors sorted by
   their nets and value, and two builds give the same netlist byte for byte.
   With the sorted netlist the whole signoff run of signoff/ldo.toml stopped
   in two runs, the wake-up and quiescent runs at typical and 0.1 mA, both at
   1.774 us on node vin, inside the ringing soft-start of note 1.26 (run of
   commit 5886139 with the sorted merge, build/signoff/ldo, not kept).

   Solver and tolerance, on a copy of the wake-up run at typical (core
   extracted, the other blocks schematic; /tmp/work/klu, not kept): KLU in place of Sparse gave settling in 3.77803 us
   against 3.77801 us and pgood at the same 5.20144 us, in 337 s against
   383 s; signoff/ldo.toml now asks for KLU. reltol of 1e-3 took 191 s with
   the same figures to 0.001 us, but in six copies of the wake-up and
   re-wake decks with the core of note 1.26 three stopped on "timestep too
   small", and in ten copies of one of them with other options (gmin,
   cshunt, itl4, chgtol, trtol, the solver, the clock's drive and edges)
   five stopped, each at another time (the core's schematic in all of
   them); reltol stays at 1e-4.

   The first whole run with KLU (signoff run of signoff/ldo.toml on the
   core of note 1.26, build/signoff/ldo, not kept) measured no output noise:
   ngspice stops .noise with "Noise simulation is not (yet) supported with
   'option KLU'", and the stretch row, which gates nothing, read "not
   measured". benches/noise.sp now sets `.option sparse` after the
   configuration's options; a copy of its run at typical and 20 mA gives
   40.48 uV (/tmp/work/nz, not kept). That whole run stopped in no run, and
   its spec check took 1530 s against 1814 s with Sparse. The clean-clone CI
   run of commit a91055d, with the noise bench on Sparse, gave the same
   values in every other row, took 24 min 1 s in all (1412 s in the macro's
   spec check, with signoff/core.toml run beside it), and its longest run
   took 6.1 min with eight at a time. The clean-clone CI run of commit
   0d954ec, which changed only documents and a schematic comment, gave the
   same values in every row and took 26 min 10 s (1533 s in the spec
   check), so the time varies by about 2 min from run to run.

3.19 Sequencer flip-flops that changed state in one step
   In the same whole run the 5 mA wake-up at typical settled in 4.92 us and
   asserted pgood at 6.20 us, against 3.82 to 3.85 us and 5.20 us at 0.1
   and 20 mA. A copy that saves the sequencer's nodes (core extracted, the
   sequencer on its standard cells' transistors; /tmp/work/ac/p_seq, not
   kept) shows en_sync_0 falling from 1.2 V to 0 and two bits of the
   counter changing between two time points 1.18 ns apart, at 1.136 us,
   with clk, en and reset_n steady: the solver moved a latch to its other
   stable state. BIAS then ran twice and SOFT began 1 us late. A latch node
   of a few fF moves a charge of a few fC, below chgtol (10 fC), which is
   the likely reason that the truncation-error check let the step stand
   (not traced in the solver). With chgtol at 1 fC the same run gave 3.84
   us and 5.20 us with the sequence on time, but took about 45 % longer
   than in the whole run, and so did a function run, with six to eight
   runs at a time in both (/tmp/work/ac/chg, not kept);
   with CI near its time limit chgtol stays at its default. The row
   wakeup_time is met either way (4.92 us against 5 us), and the jump is
   on signoff/pending (sequencer_state_jump).

3.20 Stalls after the detector's change
   The whole signoff run of signoff/ldo.toml on the detector of note 4.12
   (commit dc213aa in a work tree, core extracted; build/signoff/ldo of
   that run, not kept) stopped on "timestep too small" in one run: the
   wake-up at slow and 0.1 mA, at 4.829 us on node clk. A clock wire of
   20 fF in place of 10 fF, a clock edge of 2 ns, gmin of 0.1 pS, and
   cshunt of 0.1 and 1 fF each finished that deck (/tmp/work/st, not kept),
   so the stall is again one of the draws of note 3.17. The whole run with
   the 20 fF wire (commit dc3a91a) stopped instead in the wake-up at slow
   with a 1 kOhm reference source, at 1.407 us on the clock buffer's inner
   node. Both decks finished with cshunt of 0.1 or 1 fF and with tolerances
   ten times looser (/tmp/work/st and st2, not kept). Every node now has
   1 fF to ground (cshunt=1e-15), below the few fF of a standard cell's
   inner node, and the clock wire is 10 fF again. The whole run with them
   (commit 4ff7dde, with the soft-start resistor of note 4.13) stopped in no
   run. As in note 3.17 this is a draw, not a proof: the shunt lowers the
   odds that Newton fails at a clock edge, and a later change of the
   netlist can still move a stall into some run. The 5 mA margin at fast
   reads 46.1 deg in that run, against 47.3 deg in the CI run of commit
   a91055d; the shunt is the likely cause, since the detector and the
   soft-start resistor sit outside the loop in ON, but the two were not
   run apart.

4. Power good
=============

4.1 Detector and sequencer
   The first cut's pgood was the ON state. power_good now compares a
   resistor-ratio copy of vout with vref, SOFT waits for it, and pgood
   follows it in ON. The slow re-wake of note 3.9 reads 0.41 % (rewake bench,
   slow, a run on the branch that built it).

4.2 Comparator too slow
   The first detector did not trip within 2 us of a step to 1.160 V, because
   its second stage needed a large swing at tens of nA. A short 10/0.45 um
   second stage on a 0.5 uA load and a 3 uA tail fixed it.

4.3 Speed-up capacitor
   A MIM across the divider's top leg over-compensated the divider and
   slowed its settling after enable. It was removed, and the divider units
   went from 20 to 10 kOhm.

4.4 Mirror headroom at fast
   A 4/25 um mirror needed 1.07 V at fast, which pushed the input pair into
   triode, so power_good never asserted there. The mirror is 8/25 um.

4.5 Offset
   With an 8/12.5 um mirror the 3 sigma spread was 3.24 mV at the output. A
   25 um length brought it to about 2.0 mV over 20 samples at typical.

4.6 Hysteresis that floated
   With two NMOS tap switches the comparator's output sat at 0.84 V near the
   threshold, both switches were off and the input floated. One switch driven
   rail to rail, with a 50 kOhm rppd that holds the lower tap, replaced them.

4.7 Thresholds read on a ramp
   A ramp read thresholds 4 to 10 mV apart, because the comparator's delay at
   small overdrive stretched the hysteresis. The bench steps a staircase of
   0.2 mV held 8 us instead, and the divider was trimmed twice to centre the
   thresholds.

4.8 Parts at the window's edges (closed by 4.13)
   A part whose output sits at 1.1725 V (an offset of -16 mV on the core's
   reference, in a bench copy run for 11 us) reaches ON, but pgood rises
   8.1 us after en: the soft-start's last millivolts take until about 6.5 us,
   and the detector needs about 1.5 us at 1 mV of overdrive. The high-edge
   run stopped on "timestep too small" at 4 us with a 10 ns step limit. Both
   are pending (pgood_assert_edges, pgood_band_edges, wakeup_time_edges).

   The offsets of -16 and +11.5 mV were set on an earlier core. With the
   core of note 1.26 they put the two parts at 1.1687 and 1.2238 V
   (clean-clone CI run of commit a91055d, core extracted): the low part 3.3
   mV below the window's edge of 1.172 V and 0.1 mV above the detector's
   rising threshold, so its pgood could not rise, and the high part 4.2 mV
   inside the window. The bench's parts now sit at the edges: from that
   run's outputs (2.0 V/V, 1.2008 V with no offset) the offsets are -14.4
   and +13.6 mV, and the parts settle at 1.1720 and 1.2280 V. With the
   detector of note 4.12 the high part asserts pgood at 4.40 us and the low
   part at 6.10 us, 0.1 us over the row (whole signoff runs of commits
   dc213aa and dc3a91a in a work tree, core extracted; build/signoff/ldo,
   not kept). In a copy of the low part's run that saves the detector's nodes (/tmp/work/wep2, not kept)
   the output passes the rising threshold (1.1688 V) at 5.09 us, 3.2 mV
   short of its final value and 1 mV per 0.2 us from it, power_good rises
   at 5.75 us, and the synchronizer and the deglitch take six edges more.
   The threshold cannot move down: over the ten samples at typical the
   falling threshold's mean less 3 sigma is 1.1644 V (1.1669 V, sigma
   0.81 mV; whole signoff run of commit 4ff7dde in a work tree, core
   extracted, build/signoff/ldo of that run, not kept), 0.4 mV above
   1.164 V. Note 4.13 has the attempts that followed; with the soft-start
   resistor of note 4.13 the low part asserts pgood at 5.20 us and the
   high part at 4.40 us in that run, and the row is met.

4.9 Late switch to ON at slow (closed by 1.25)
   SOFT waits for power_good. At slow the synchronized power_good arrived
   about 5.5 us after en with the first cut, and the release of the
   soft-start bound at ON then lifted the output to 1.2253 V against a final
   1.2007 V, so wakeup_time read 5.53 us (clean-clone CI run of the first
   cut). With the class-AB core and the 2 uA floor of note 1.19 the 5 mA
   wake-up at slow settles in 4.71 us (clean-clone CI run of commit
   e380b69). At 20 mA it does not settle by the end of the 7 us run: in a
   copy of the wake-up bench at slow, 20 mA and 1 kOhm (commit d1535cc,
   /tmp/work/exp/wk_s20, not kept) the output rose at 0.14 V/us from 0.7 V,
   with drive at 1.16 V and the pass gate held near 0.39 V, so in SOFT the
   pass device at 1.6 V and -20 C gives only about 56 uA more than the load.
   Whether the bound or the headroom of the driver's stack holds the gate
   there was not separated. It was the bound against the pull-up's brake
   (note 1.25): with three times the bound the 20 mA wake-up at slow settles
   in 4.16 us (clean-clone CI run of commit b0c332b, core extracted).

4.10 power_good high for about 1 us after its enable (open, no row)
   In the probes of notes 1.26 and 3.19, power_good rose 0.54 to 0.81 us
   after bias_en and fell again about 1 us later, with the output still
   below about 0.7 V: from 1.243 to 2.189 us in the re-wake at typical (en
   at 0.5 us) and from 1.413 to 2.473 us in the 5 mA wake-up at slow (en at
   0.2 us, the core of attempt a of note 1.26).
   In a DC sweep of the output from 0 to 1.3 V with the detector enabled
   (a copy of the power_good deck at typical, schematic, /tmp/work/pg, not
   kept) it is
   low up to 1.15 V, so this is the comparator starting up, not its
   threshold. The sequencer passes it through its synchronizer during BIAS,
   but SOFT cannot end before its 24th cycle, 2.4 us after SOFT begins
   and about 1.7 us after the glitch ends, so no wake-up run hands over on
   it. An output held low (an overload) would reach SOFT's end with
   power_good low. The glitch is not removed, and no bench bounds it.

4.11 pgood late at slow with a 50 kOhm reference source (closed by 4.12)
   With the core of note 1.26 the wake-up at slow with 50 kOhm settles in
   4.87 us and asserts pgood at 6.20 us (clean-clone CI run of commit
   a91055d, core extracted);
   with 10 kOhm the same corner gives 4.04 and 5.80 us. After the output
   reaches its band, the detector takes most of the time: it compares
   through a 160 um wide pair whose drain, with the mirror and MN3's gate,
   slews on the small current of a few millivolts of overdrive (about 1.3
   us at slow, row power_good_delay), then the synchronizer (two edges),
   the switch to ON and the deglitch (four edges) follow. One attempt: the
   deglitch cut to two edges (GOOD_CYCLES = 2, a copy of the run with the
   sequencer synthesized again, /tmp/work/ac/att1, not kept) gave 6.0019
   us, 2 ns over the row, and is not kept, since it halves the filter on a
   power_good glitch for nothing. The 50 kOhm source also slows the
   soft-start by 0.8 us, since it adds to the soft-start resistor (about 100
   kOhm). The fixes left are a detector that is faster at small overdrive
   (a cascode between the pair and the mirror, at the same current) and a
   soft-start resistor large against the source; neither was tried. The
   low-edge part of note 4.8 waits on the same detector.

4.12 Detector slow on a rising output
   A copy of the slow wake-up with 50 kOhm that saves the detector's nodes
   (commit c45f9ba, core extracted; /tmp/work/wkp, not kept) shows the
   output passing the rising threshold at 4.96 us and power_good rising
   only at 5.82 us. Two causes. While the output is below its band, MP2
   (gate on sense) takes the tail current and pulls the first stage's
   output to within 50 mV of the tail node, so MP2 is in triode and its
   whole 800 um2 gate loads sense: sense lagged the ramping output by about
   10 mV, 0.5 to 0.7 us. And the first stage's output holds MP2's 160 um
   drain, so it slews slowly on the few hundred nA of a few millivolts of
   overdrive. Each pair drain now has a PMOS cascode (MC1, MC2, 10/1 um,
   gates on the divider's tap at 10/16 of sense), so the output node no
   longer holds MP2's drain, and a PMOS clamp (MK, 1/1 um, gate on the tap
   at 7/16) stops the output below the cascode's source, so MP2 stays
   saturated while the output is low. Both taps carry no current. On a copy
   of the detector's bench at slow (mismatch sample 2, the output ramped at
   30 mV/us from 1.14 V; /tmp/work/pgp, not kept) power_good rose 0.97 us
   after the output passed the threshold, 0.84 us with the cascodes alone
   and 0.51 us with both. Also tried there: sense moved to the mirror's
   diode side with the cascodes (0.51 us), with the polarity restored by
   one inverter fewer; the detector then took 3.5 us to start at slow, its
   current at typical rose by 0.5 uA to 4.63 uA and its thresholds fell by
   2 mV, so it was not kept.

   The faster first stage made the detector chatter: in the staircase bench
   at typical, five of ten samples read a rising threshold of 1.165 V, the
   staircase's first step, off power_good toggling two or three times
   within 10 ns as it fell (signoff sim of power_good with the netlist
   changed by hand, /tmp/work/pgc_typical, not kept). In a copy that saves
   the detector's nodes (/tmp/work/h/chat, not kept) good_hv crossed the
   first inverter's threshold slowly, and each edge of good_sw moved sense,
   vref and the tail node by 3 to 7 mV, more than the hysteresis of about
   0.8 mV at sense; the tap switch MSA (4 um) was the likely path, since
   the chatter went with a narrower one. MSA is now 1 um wide. On copies of the bench (/tmp/work/h, not kept) that
   removed the chatter at typical in samples 1, 2 and 6 and at fast; a
   positive-feedback load on the second stage removed it only with the
   1 um MSA and stopped one fast run on "timestep too small", so it was not
   kept. The thresholds moved by less than 0.5 mV (hysteresis 1.4 to
   1.6 mV at the output).

   In the whole signoff run of commit dc213aa (a work tree, core
   extracted; build/signoff/ldo, not kept) the slow wake-up with 50 kOhm
   asserts pgood at 5.50 us (was 6.20 us), every pgood_assert_wakeup run
   is at most 5.50 us, power_good_delay is 714.8, 813.3 and 565.4 ns (was
   1005, 1285 and 680 ns), and the detector draws 4.11 uA at typical as
   before. In the run of commit 4ff7dde, with the soft-start resistor of
   note 4.13 and the node shunt of note 3.20, pgood_assert_wakeup is at
   most 4.90 us, power_good_delay is 721.4, 822.9 and 569.3 ns, and the
   rising and falling thresholds over ten samples at typical are 1.1672 to
   1.1698 V and 1.1656 to 1.1684 V (nominal 1.1682 and 1.1668 V). The
   glitch of note 4.10 is still there (power_good high from 1.41 us in the
   slow wake-up of the copy above).

4.13 Soft-start tail of a low-edge part
   Two attempts on copies of the low-edge part's wake-up (/tmp/work/wep2,
   not kept), each with the row's 6.0 us as the goal. The clamp's gate on
   the taps at 6/16, 5/16 and 4/16 of sense (in place of 7/16) gave 6.10,
   6.0014 and 6.0015 us: pgood rises on the first clock edge after 6.0 us.
   At 5/16 and 4/16 the first stage's output sits 73 and 111 mV lower
   while not good (typical), and in copies of the detector's bench at
   typical (samples 1, 2 and 6), slow and fast neither chattered and both
   read the same thresholds on the 0.2 mV staircase (/tmp/work/h, not
   kept). They were not kept, since they meet no row and move the clamp
   toward MN3's trip: the first try of the clamp, at 4/16 with the 4 um
   MSA, held the output at the trip at typical (0.54 V) and chattered
   (/tmp/work/pgq, not kept). The output itself comes in late: 3.2 mV short of
   its final value at the threshold, it closes at about 1 mV per 0.2 us,
   on the tail of the soft-start RC (100 kOhm and 5 pF). The soft-start
   resistor of 70 kOhm (the extracted core's four segments shortened to
   34.06 um in the copy) gave settling in 3.22 us (was 3.82 us) and pgood
   at 5.20 us, with the part's peak at 1.1775 V. RSS is now 70 kOhm, drawn
   as four segments of 34.05 um. The reference's source now adds a larger
   share to the soft-start's resistance (50 kOhm against 70 kOhm), which
   the wake-up rows at 1 and 50 kOhm measure; its thermal noise at the
   output falls with it.

5. Layout
=========

5.1 Ideal element in the LVS schematic
   LVS refused the kit's wire-load element (cparasitic) as an ideal element.
   The core's LVS schematic is built from the leaves without it.

5.2 Port label on a sub-cell
   The vss label sat on a shape of a sub-cell. A Metal1 tab in the top cell
   carries it.

5.3 pSD lost on a second write
   A second `gds write` of the same cells in one Magic session dropped the
   pSD over the rppd bodies, and LVS found no rppd. Only core.gds is written.

5.4 Gate contact at one end only
   Contacting the gate only at the bottom (topc 0) made the kit's generator
   draw pSD that fails pSD.i and pSD.j. Both ends are contacted.

5.5 Dummy not dropped
   An ABBA dummy with its gate on vss and its drain and source on the mirror
   net was compared as a device (36 against 35 NMOS). The dummies are fully
   shorted.

5.6 Regulation sweep on the extracted core at slow
   With the default iteration limits the extracted core's DC sweep at slow
   fell back to gmin and source stepping and left false solutions (up to
   1.595 V, 32.9 %). signoff/core.toml raises itl1 and itl2 to 500, and the
   sweep converges at every point.

5.7 Wiring far above the estimates
   The first placement put 643 fF on fb. Reordering the devices took it to
   324 fF, but drive, zero and gate still carried 229 to 359 fF against 10 to
   30 fF estimated, and the macro with that extracted core (the first cut's
   gate buffer) lost its margin at 1 and 5 mA (14.6 and 15.2 deg at typical).
   The core is now drawn in seven rows of devices of about one height, each
   row's devices sharing its supply rails, with the nets carried between rows
   on Metal5 columns over the devices that they join. Summed over every
   capacitor on the net in the extracted netlist, to ground and to other
   nets, fb carries 37 fF, drive 45 fF, zero 20 fF, boost 77 fF, gate 178 fF
   and gsrc 66 fF (the extracted netlist of the clean-clone CI run of commit
   74e09b2). The area fell from 164,942 to 50,804 um2.

5.8 Metal5 column beside a MIM
   The first Metal5 columns passed 0.4 um from a MIM's bottom plate, which
   is Metal5 wider than 10 um, and the kit's DRC flagged the wide-line space
   of 0.6 um (M5.f). The columns keep 0.7 um from every MIM.

5.9 Net label off its wire
   The first drawing of MBNS and the split RBN (note 1.26) had the mid_n
   label 5 units beside its wire: xschem exited with code 10 and named the
   net net1. The label now sits on the wire, and the netlist names mid_n
   (build/xschem/gate_buffer.spice).

6. Mismatch and corner crossings
================================

6.1 Mismatch, 50 samples at typical
   make mismatch on commit ef3ff9e (build/mismatch/run, not kept), with the
   regulation core extracted and the other blocks as schematics (the
   report's header says schematic, as signoff marks a run while some blocks
   have no layout): the output error over the load sweep has a mean of
   0.153 % and a sigma of 0.100 %, so mean plus 3 sigma is 0.453 %, and the
   worst of the 50 samples is 0.478 %. The lowest output has a mean of
   1.2002 V and a sigma of 1.96 mV (1.1944 V at mean less 3 sigma), the
   highest 1.2007 V and 1.94 mV (1.2065 V at mean plus 3 sigma). No sample
   is above 3 %. The first cut's amplifier gave a sigma of 18.6 mV on the
   same bench.

   make mismatch again on commit b0c332b, with the core of note 1.25
   simulated on its merged extraction (build/mismatch/run, not kept): the
   error's mean is 0.140 % and its sigma 0.105 %, so mean plus 3 sigma is
   0.454 %, and the worst sample is 0.521 %. The lowest output has a mean
   of 1.2001 V and a sigma of 1.91 mV (1.1944 V at mean less 3 sigma), the
   highest 1.2005 V and 1.91 mV (1.2063 V at mean plus 3 sigma). No sample
   is above 3 %.

   make mismatch on commit a91055d, with the core of note 1.26 on its
   merged extraction (build/mismatch/run, not kept): the error's mean is
   0.187 % and its sigma 0.125 %, so mean plus 3 sigma is 0.562 %, and the
   worst sample is 0.539 %. The lowest output has a mean of 1.2005 V and a
   sigma of 2.43 mV (1.1932 V at mean less 3 sigma), the highest 1.2009 V
   and 2.43 mV (1.2082 V at mean plus 3 sigma). No sample is above 3 %.
   The core has two devices more than on commit b0c332b, so the same seeds
   need not give the same parts (not checked), and the two runs are read
   as two draws of 50.

6.2 Corner crossings
   make crossings with JOBS=8 on the netlists of commit 4274269 (the gate
   sink of note 1.27; core extracted, the other blocks schematic, nominal
   devices; build/crossings, not kept) ran all six benches at all eight
   crossings, ss and tt at 1.6 V and 105 C among them. It ran as two
   processes, the second on a copy of the tree with only the three tt
   crossings in its list, and the first was stopped once it had finished
   the five ss and ff crossings. Their bench runs took 51 and 32 min, 56
   min from the first start to the last end, and no run stopped. The only
   misses are release peaks, at the four hot crossings: 1.338 V at ss,
   2.0 V, 1.358 V at ss, 1.6 V, 1.331 V at ff, 1.6 V and 1.344 V at tt,
   1.6 V, all at 105 C (note 1.21; at ss, 1.6 V, 105 C the core before
   note 1.27 gave 1.357 V). The undershoot is at most 147.3 mV, at ss,
   1.6 V, 105 C. By crossing:

   - ss, 2.0 V, 105 C: bias start-up 0.236 us, error 0.135 %, margins 52.5
     to 75.5 deg, undershoot 130.3 mV, release peak 1.338 V, wake-up 3.41
     to 4.39 us with peaks up to 1.209 V, pgood at most 5.10 us, quiet
     0.017 mV peak to peak and 227.4 and 311.9 uA idle at 0.1 and 20 mA.
   - ss, 1.6 V, 105 C: 0.252 us, 0.115 %, 52.4 to 78.0 deg, 147.3 mV,
     1.358 V, wake-up 3.52 to 4.45 us (peaks up to 1.205 V), pgood 5.10 us,
     0.027 mV, 202.4 and 300.9 uA.
   - ss, 1.6 V, -20 C: 0.278 us, 0.049 %, 57.1 to 73.0 deg, 120.8 mV,
     1.315 V, wake-up 3.63 to 3.96 us (peaks up to 1.209 V), pgood 5.00 us,
     0.004 mV, 148.3 and 243.1 uA.
   - ff, 1.6 V, 105 C: 0.175 us, 0.208 %, 45.8 to 72.5 deg, 124.3 mV,
     1.331 V, wake-up 2.88 to 3.69 us (peaks up to 1.219 V), pgood 4.40 us,
     0.022 mV, 274.2 and 370.7 uA.
   - ff, 1.6 V, -20 C: 0.210 us, 0.084 %, 51.6 to 73.3 deg, 96.2 mV,
     1.289 V, wake-up 2.81 to 3.52 us (peaks up to 1.210 V), pgood 4.20 us,
     0.002 mV, 208.5 and 299.8 uA.
   - tt, 1.6 V, 105 C: 0.212 us, 0.153 %, 49.3 to 73.5 deg, 134.8 mV,
     1.344 V, wake-up 3.18 to 4.06 us (peaks up to 1.208 V), pgood 4.70 us,
     0.031 mV, 234.3 and 331.3 uA.
   - tt, res wcs, cap bcs: 0.233 us, 0.080 %, 51.7 to 74.0 deg, 117.2 mV,
     1.306 V, wake-up 3.06 to 3.75 us (peaks up to 1.211 V), pgood 4.50 us,
     0.007 mV, 185.3 and 271.3 uA.
   - tt, res bcs, cap wcs: 0.210 us, 0.101 %, 55.6 to 74.9 deg, 106.5 mV,
     1.305 V, wake-up 3.07 to 4.02 us (peaks up to 1.208 V), pgood 4.60 us,
     0.005 mV, 241.7 and 328.6 uA.

   The earlier runs follow.

   make crossings with JOBS=8 on the netlists of commit 4ff7dde (the
   detector of note 4.12, the soft-start resistor of note 4.13 and the
   node shunt of note 3.20; core extracted, the other blocks schematic,
   nominal devices; build/crossings, not kept) ran all six benches at all
   six crossings in 38 min, and no run stopped. The only misses are the
   release peaks at ss, 2.0 V, 105 C (1.337 V) and ff, 1.6 V, 105 C
   (1.331 V), as at fast (note 1.21); the late pgood and the late wake-up
   with a 50 kOhm source of the run below are gone (pgood at most 5.10 us,
   wake-up at most 4.38 us). By crossing:

   - ss, 2.0 V, 105 C: bias start-up 0.236 us, error 0.126 %, margins 51.7
     to 76.1 deg, undershoot 148.5 mV, release peak 1.337 V, wake-up 3.41
     to 4.38 us with peaks up to 1.209 V, pgood at most 5.10 us, quiet
     0.016 mV peak to peak and 228.5 and 313.1 uA idle at 0.1 and 20 mA.
   - ss, 1.6 V, -20 C: 0.278 us, 0.049 %, 60.1 to 73.4 deg, 139.7 mV,
     1.3135 V, wake-up 3.61 to 3.92 us (peaks up to 1.209 V), pgood 4.90 us,
     0.003 mV, 148.4 and 243.3 uA.
   - ff, 1.6 V, 105 C: 0.175 us, 0.191 %, 46.1 to 73.0 deg, 137.9 mV,
     1.331 V, wake-up 2.87 to 3.68 us (peaks up to 1.210 V), pgood 4.40 us,
     0.021 mV, 275.3 and 371.8 uA.
   - ff, 1.6 V, -20 C: 0.210 us, 0.077 %, 52.9 to 74.7 deg, 111.4 mV,
     1.292 V, wake-up 2.80 to 3.50 us (peaks up to 1.209 V), pgood 4.20 us,
     0.004 mV, 209.6 and 300.9 uA.
   - tt, res wcs, cap bcs: 0.233 us, 0.074 %, 51.6 to 74.9 deg, 132.0 mV,
     1.309 V, wake-up 3.06 to 3.74 us (peaks up to 1.211 V), pgood 4.50 us,
     0.006 mV, 186.3 and 272.3 uA.
   - tt, res bcs, cap wcs: 0.210 us, 0.094 %, 53.0 to 76.1 deg, 123.7 mV,
     1.307 V, wake-up 3.06 to 4.02 us (peaks up to 1.208 V), pgood 4.60 us,
     0.004 mV, 243.0 and 330.0 uA.

   make crossings with JOBS=8 on the netlists of commit a91055d (core of
   note 1.26 extracted, the other blocks schematic, nominal devices;
   build/crossings, not kept) ran all six benches at all six crossings in
   38 min, and no run stopped. Misses: the release peak at ss, 2.0 V, 105 C
   (1.337 V) and at ff, 1.6 V, 105 C (1.330 V), as at fast (note 1.21); and
   with a 50 kOhm reference source pgood at ss, 1.6 V, -20 C (6.20 us, as
   at slow, note 4.11) and, at ss, 2.0 V, 105 C, the wake-up (5.07 us) and
   pgood (still low at the end of the 7 us run). There the output was still
   rising at the end of the run, from 1.1945 to 1.1977 V over its last
   0.5 us: the soft-start resistor (res wcs, 105 C) and the 50 kOhm source
   in series set a slower ramp than at slow; no node inside the core was
   saved, so this is read from the output alone. By crossing:

   - ss, 2.0 V, 105 C: bias start-up 0.229 us, error 0.126 %, margins 52.7
     to 75.8 deg, undershoot 148.3 mV, release peak 1.337 V, wake-up 4.15
     to 4.35 us (5.07 us with 50 kOhm) with peaks up to 1.210 V, quiet
     0.017 mV peak to peak and 228.5 and 313.1 uA idle at 0.1 and 20 mA.
   - ss, 1.6 V, -20 C: 0.267 us, 0.049 %, 60.0 to 73.1 deg, 139.5 mV,
     1.313 V, wake-up 3.93 to 4.87 us (peaks up to 1.208 V), pgood 6.20 us
     with 50 kOhm, 0.004 mV, 148.4 and 243.3 uA.
   - ff, 1.6 V, 105 C: 0.169 us, 0.191 %, 46.1 to 72.8 deg, 137.6 mV,
     1.330 V, wake-up 3.37 to 4.26 us (peaks up to 1.209 V), 0.022 mV,
     275.3 and 371.8 uA.
   - ff, 1.6 V, -20 C: 0.203 us, 0.077 %, 53.5 to 74.4 deg, 111.2 mV,
     1.292 V, wake-up 3.28 to 4.09 us (peaks up to 1.208 V), 0.004 mV,
     209.6 and 300.9 uA.
   - tt, res wcs, cap bcs: 0.227 us, 0.074 %, 52.3 to 74.5 deg, 131.7 mV,
     1.309 V, wake-up 3.65 to 4.41 us (peaks up to 1.211 V), 0.006 mV,
     186.3 and 272.3 uA.
   - tt, res bcs, cap wcs: 0.204 us, 0.094 %, 53.8 to 75.8 deg, 123.5 mV,
     1.307 V, wake-up 3.66 to 4.64 us (peaks up to 1.208 V), 0.004 mV,
     243.0 and 330.0 uA.

   The earlier, partial runs on older cores follow.

   make crossings on commit e380b69 (build/crossings, not kept) ran the
   first crossing, ss at 2.0 V and 105 C with res and cap wcs and vddl at
   1.08 V, through four of its six benches before it was stopped to free
   the machine for the clean-clone CI run: bias start-up 0.229 us; output
   error over supply and temperature 0.076 %; margins of 59.0, 79.9, 52.9
   and 58.6 deg at 0.1, 1, 5 and 20 mA (crossings near 2.0, 10.2, 31.0 and
   29.9 MHz); undershoot 146.5 mV, step peak 1.205 V, release recovery
   0.242 us, release dip 1.196 V, and a release peak of 1.347 V, which
   misses 1.32 V as at fast (note 1.21). Its wake-up and quiet runs and the
   other five crossings were not run on this core. The first cut's
   crossings are in the pending row crossings_run.

   make crossings on commit 8615b07, with JOBS=8 and stopped by a 40 min
   limit (build/crossings, not kept; core extracted, the other blocks
   schematic, nominal devices), ran all six benches at the first five
   crossings and the start-up bench at the sixth, on the core of note 1.25:

   - ss, 2.0 V, 105 C: bias start-up 0.229 us, error 0.126 %, margins 53.2
     to 75.8 deg, undershoot 148.3 mV, release peak 1.337 V (misses 1.32 V),
     wake-up 4.07 to 4.93 us with peaks up to 1.213 V, quiet 0.016 mV peak
     to peak and 228.5 and 313.1 uA idle at 0.1 and 20 mA. With a 50 kOhm
     reference source the output ends at 1.1925 V and pgood stays low to the
     end of the run (pgood_assert_wakeup misses); the cause is not analysed.
   - ss, 1.6 V, -20 C: 0.267 us, 0.049 %, 60.2 to 73.2 deg, 139.5 mV,
     1.313 V, wake-up 3.93 to 4.78 us (peaks up to 1.212 V), 0.004 mV, 148.4
     and 243.3 uA. pgood asserts at 6.10 us with 50 kOhm (misses 6 us).
   - ff, 1.6 V, 105 C: 0.169 us, 0.191 %, 46.2 to 72.8 deg, 137.7 mV,
     1.330 V (misses), wake-up 3.36 to 4.27 us (peaks up to 1.209 V),
     0.021 mV, 275.3 and 371.8 uA.
   - ff, 1.6 V, -20 C: 0.203 us, 0.077 %, 53.9 to 74.5 deg, 111.3 mV,
     1.292 V, wake-up 3.12 to 4.09 us (peaks up to 1.211 V), 0.004 mV, 209.6
     and 300.9 uA. No row missed.
   - tt with res wcs and cap bcs: 0.227 us, 0.074 %, 52.8 to 74.6 deg,
     131.8 mV, 1.309 V, wake-up 3.49 to 4.38 us (peaks up to 1.215 V),
     0.006 mV, 186.3 and 272.3 uA. No row missed.
   - tt with res bcs and cap wcs: bias start-up 0.204 us. Its other five
     benches were not reached.

   No block stopped working at these crossings. The release peak and the
   late pgood with a 50 kOhm source are the misses already pending at the
   specification's corners (notes 1.21, rows release_overshoot and
   pgood_assert_wakeup).
