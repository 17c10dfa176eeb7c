* Ledro whole-circuit function: wake, load, sleep, re-wake
* =============================================================================
* function.sp                           macro with sequencer, 23.5 us scenario
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/macro_fixture.inc

* wake at 0.2 us; 0.1 -> 5 -> 20 -> 0.1 mA in 1 us ramps at 5, 8.5 and 12 us;
* sleep at 15.5 us, and re-wake at 17.7 us, when 0.1 mA has drained the
* domain to about half
vsupply   vin_source 0 {vdd}
vlogic    vddl       0 {vddl}
ven       en_source  0 pwl(0 0 200n 0 201n {vddl} 15.5u {vddl} 15.501u 0
+                         17.7u 0 17.701u {vddl})
vload_set load_set   0 pwl(0 0.1 5u 0.1 6u 5 8.5u 5 9.5u 20 12u 20 13u 0.1)

.control
set num_threads=1
save v(vout) v(pgood) v(vddl) i(vload_meter)
tran 1n 23.5u 0 5n
wrdata function.txt v(vout) v(pgood) i(vload_meter)

* worst error while pgood is asserted. Each load ramp and the 2 us after it
* are left out, because fast load transients are the undershoot row's.
let pgood_high = v(pgood) gt (0.5 * v(vddl))
let settled = 1 - (time ge 5u) * (time le 8u) - (time ge 8.5u) * (time le 11.5u) - (time ge 12u) * (time le 15u)
let error_pct = 100 * abs(v(vout) - 1.2) / 1.2 * pgood_high * settled
meas tran worst_error max error_pct from=0 to=23.5u
meas tran pgood_time integ pgood_high from=0 to=23.5u

* the scenario must really happen: pgood high through the first wake's loads,
* low in sleep, and the output discharged while asleep
meas tran pgood_asleep max pgood_high from=16.2u to=17.7u
meas tran vout_asleep avg v(vout) from=17.5u to=17.7u
let vout_error_pct = worst_error
if pgood_time lt 10u
  echo "pgood was high for less than 10 us of the scenario"
  let vout_error_pct = 100
end
if pgood_asleep gt 0
  echo "pgood stayed high after en fell"
  let vout_error_pct = 100
end
if vout_asleep gt 1.0
  echo "the output did not discharge while asleep"
  let vout_error_pct = 100
end
echo "vout_error_pct = $&vout_error_pct"

* peak and lowest output around the load ramps, for the datasheet
meas tran ramp_peak_v max v(vout) from=5u to=15.5u
meas tran ramp_low_v min v(vout) from=5u to=15.5u
echo "ramp_peak_v = $&ramp_peak_v"
echo "ramp_low_v = $&ramp_low_v"

* re-wake from the half-charged domain, into +-2 % of 1.2 V; an output not
* settled by the end counts as the whole 5.8 us window
let deviation = abs(v(vout) - 1.2)
meas tran rewake_end max deviation from=23u to=23.5u
let rewake_settle_us = 5.8
if rewake_end le 0.024
  let last_exit = 1
  meas tran last_exit when deviation=0.024 cross=last from=17.7u to=23.5u
  let rewake_settle_us = (last_exit - 17.7u) * 1e6
else
  echo "re-wake did not settle into 2 % of 1.2 V"
end
echo "rewake_settle_us = $&rewake_settle_us"
meas tran rewake_peak_v max v(vout) from=17.7u to=23.5u
echo "rewake_peak_v = $&rewake_peak_v"
echo "rewake_start_v = $&vout_asleep"
.endc
.end
