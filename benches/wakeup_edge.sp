* Ledro wake-up of a part at an edge of the accuracy window
* =============================================================================
* wakeup_edge.sp                  macro with a reference offset in its core
* =============================================================================

* A part whose output sits at an edge of the accuracy window is stood for by
* an offset in series with the core's reference. The power_good detector keeps
* the true reference, so its thresholds do not follow the offset. The analog
* top below is spice/ldo_analog.spice with the core's reference taken through
* the offset; tests/test_benches.py checks that it is otherwise the same. (A
* wrapper around core would be replaced with the extracted core by signoff.)
.param vref_offset=0

.include $ROOT/spice/core.spice

.subckt ldo_analog vin vss vddl vref pass vout bias_en amp_en full_drive power_good

* -----------------------------------------------------------------------------
* Level shifters, vddl to vin
* -----------------------------------------------------------------------------
xshift_bias vin vss vddl bias_en    bias_en_hv bias_en_hv_b level_shifter
xshift_amp  vin vss vddl amp_en     amp_en_hv  amp_en_hv_b  level_shifter
xshift_full vin vss vddl full_drive full_hv    full_hv_b    level_shifter

* -----------------------------------------------------------------------------
* Bias, regulation core and pass device
* -----------------------------------------------------------------------------
xbias vin vss bias_en_hv bias_en_hv_b ibias_amp ibias_buf ibias_pg bias_cell
* the part's offset, in series with the core's reference only
vpart_offset vref_part vref {vref_offset}
xcore vin vss vref_part vout gate ibias_amp ibias_buf amp_en_hv amp_en_hv_b
+     full_hv full_hv_b core
xpass vin gate pass pass_device

* -----------------------------------------------------------------------------
* Power-good detector on the output
* -----------------------------------------------------------------------------
* It runs from the bias enable, so its comparator has settled before SOFT.
xpgood vin vss vddl vref vout bias_en_hv bias_en_hv_b ibias_pg power_good
+      power_good

* -----------------------------------------------------------------------------
* Estimated wire loads between blocks
* -----------------------------------------------------------------------------
* the gate route crosses the pass array, the bias lines run the macro's height.
* vin carries the pass array's n-well and the rail grid, about 2 pF; without
* it the rail is a bare 0.5 Ohm node and ngspice stalls on enable edges.
xwire_vin       vin          vss cparasitic c=2p
xwire_gate      gate         vss cparasitic c=60f
xwire_ibias_amp ibias_amp    vss cparasitic c=25f
xwire_ibias_buf ibias_buf    vss cparasitic c=25f
xwire_ibias_pg  ibias_pg     vss cparasitic c=25f
xwire_vref      vref         vss cparasitic c=20f
xwire_bias_en   bias_en_hv   vss cparasitic c=20f
xwire_bias_en_b bias_en_hv_b vss cparasitic c=20f
xwire_pgood     power_good   vss cparasitic c=10f
xwire_amp_en    amp_en_hv    vss cparasitic c=15f
xwire_amp_en_b  amp_en_hv_b  vss cparasitic c=15f
xwire_full      full_hv      vss cparasitic c=10f
xwire_full_b    full_hv_b    vss cparasitic c=10f

.ends ldo_analog

.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/macro_fixture.inc

.param iload=5m
vsupply   vin_source 0 {vdd}
vlogic    vddl       0 {vddl}
ven       en_source  0 pwl(0 0 200n 0 201n {vddl})
vload_set load_set   0 {iload * 1000}

.control
set num_threads=1
save v(vout) v(pgood) v(vddl)
tran 1n 7u 0 5n

* the end value must be 1.2 V within 3 % and hold the 2 % band for 0.5 us,
* so an output that never rises cannot pass on its own end value
meas tran vout_final avg v(vout) from=6.5u to=7u
meas tran tail_high max v(vout) from=6.5u to=7u
meas tran tail_low min v(vout) from=6.5u to=7u
let band = 0.02 * vout_final
let valid = (abs(vout_final - 1.2) le 0.036) and (tail_high - vout_final le band) and (vout_final - tail_low le band)

let deviation = abs(v(vout) - vout_final)
let settle_us = 6.8
if valid
  let last_exit = 1
  meas tran last_exit when deviation=$&band cross=last from=200n to=7u
  let settle_us = (last_exit - 200n) * 1e6
else
  echo "wake-up output did not end within 3 % of 1.2 V inside its 2 % band"
end
echo "settle_us = $&settle_us"

meas tran vout_peak_v max v(vout) from=200n to=7u
echo "vout_peak_v = $&vout_peak_v"
echo "vout_final_v = $&vout_final"

* pgood must be asserted by the end of the run
meas tran logic_level avg v(vddl) from=0 to=7u
let half = 0.5 * logic_level
meas tran pgood_end min v(pgood) from=6.5u to=7u
let pgood_rise_us = 6.8
if pgood_end gt half
  meas tran pgood_at when v(pgood)=$&half rise=last from=200n to=7u
  let pgood_rise_us = (pgood_at - 200n) * 1e6
else
  echo "pgood was not high at the end of the run"
end
echo "pgood_rise_us = $&pgood_rise_us"

* longest time with pgood high and the output outside 3 % of 1.2 V, on a
* uniform 1 ns grid
set pgood_threshold = "$&half"
linearize v(vout) v(pgood)
let flagged = (abs(v(vout) - 1.2) gt 0.036) * (v(pgood) gt $pgood_threshold)
let step = time[1] - time[0]
let run = 0
let longest = 0
let k = 0
let points = length(flagged)
while k lt points
  if flagged[k] gt 0.5
    let run = run + step
    if run gt longest
      let longest = run
    end
  else
    let run = 0
  end
  let k = k + 1
end
let pgood_outside_us = longest * 1e6
echo "pgood_outside_us = $&pgood_outside_us"
.endc
.end
