* Ledro whole-circuit function: wake, load, sleep, re-wake
* =============================================================================
* function.sp                           macro with sequencer, 18.5 us scenario
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/macro_fixture.inc

* wake at 0.2 us, 0.1 -> 5 -> 20 -> 0.1 mA, sleep at 10.5 us, and re-wake at
* 12.7 us, when 0.1 mA has drained the domain to about half
vsupply   vin_source 0 {vdd}
vlogic    vddl       0 {vddl}
ven       en_source  0 pwl(0 0 200n 0 201n {vddl} 10.5u {vddl} 10.501u 0
+                         12.7u 0 12.701u {vddl})
vload_set load_set   0 pwl(0 0.1 5u 0.1 6u 5 7u 5 8u 20 9u 20 10u 0.1)

.control
set num_threads=1
save v(vout) v(pgood)
tran 1n 18.5u 0 10n

* worst error while pgood is asserted
let pgood_high = v(pgood) gt (0.5 * v(vddl))
let error_pct = 100 * abs(v(vout) - 1.2) / 1.2 * pgood_high
meas tran worst_error max error_pct from=0 to=18.5u
meas tran pgood_time integ pgood_high from=0 to=18.5u

* the scenario must really happen: pgood high through the first wake's loads,
* low in sleep, and the output discharged while asleep
meas tran pgood_asleep max pgood_high from=11.2u to=12.7u
meas tran vout_asleep avg v(vout) from=12.5u to=12.7u
let vout_error_pct = worst_error
if pgood_time lt 5u
  echo "pgood was high for less than 5 us of the scenario"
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

* re-wake from the half-charged domain, into +-2 % of 1.2 V; an output not
* settled by the end counts as the whole 5.8 us window
let deviation = abs(v(vout) - 1.2)
meas tran rewake_end max deviation from=18u to=18.5u
let rewake_settle_us = 5.8
if rewake_end le 0.024
  let last_exit = 1
  meas tran last_exit when deviation=0.024 cross=last from=12.7u to=18.5u
  let rewake_settle_us = (last_exit - 12.7u) * 1e6
else
  echo "re-wake did not settle into 2 % of 1.2 V"
end
echo "rewake_settle_us = $&rewake_settle_us"
meas tran rewake_peak_v max v(vout) from=12.7u to=18.5u
echo "rewake_peak_v = $&rewake_peak_v"
echo "rewake_start_v = $&vout_asleep"
.endc
.end
