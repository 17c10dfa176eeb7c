* Ledro whole-circuit function: wake at 20 mA, release and sleep
* =============================================================================
* function_release.sp                macro with sequencer, 20 to 0.1 mA, en low
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/macro_fixture.inc

* wake at 0.2 us at 20 mA, a 1 us ramp to 0.1 mA at 5.3 us, and sleep at 6.8 us
vsupply   vin_source 0 {vdd}
vlogic    vddl       0 {vddl}
ven       en_source  0 pwl(0 0 200n 0 201n {vddl} 6.8u {vddl} 6.801u 0)
vload_set load_set   0 pwl(0 20 5.3u 20 6.3u 0.1)

.control
set num_threads=1
save v(vout) v(pgood) v(vddl)
tran 1n 7.8u 0 5n

meas tran logic_level avg v(vddl) from=0 to=7.8u
let half = 0.5 * logic_level

* worst error while pgood is asserted; the ramp and the 0.5 us after it are
* the load-step rows' and are left out
let pgood_high = v(pgood) gt half
let settled = 1 - (time ge 5.3u) * (time le 6.8u)
let error_pct = 100 * abs(v(vout) - 1.2) / 1.2 * pgood_high * settled
meas tran worst_error max error_pct from=0 to=7.8u
meas tran pgood_time integ pgood_high from=0 to=7.8u

* the scenario must really happen: pgood asserted in the run
let vout_error_pct = worst_error
if pgood_time lt 0.3u
  echo "pgood was asserted for less than 0.3 us"
  let vout_error_pct = 100
end

* and pgood low in sleep, with the output discharging
meas tran pgood_asleep max v(pgood) from=7.3u to=7.8u
meas tran vout_asleep avg v(vout) from=7.6u to=7.8u
if pgood_asleep gt half
  echo "pgood stayed high after en fell"
  let vout_error_pct = 100
end
if vout_asleep gt 1.1
  echo "the output did not discharge while asleep"
  let vout_error_pct = 100
end
echo "vout_error_pct = $&vout_error_pct"

* peak and lowest output around the ramp
meas tran ramp_peak_v max v(vout) from=5.3u to=6.8u
meas tran ramp_low_v min v(vout) from=5.3u to=6.8u
echo "ramp_peak_v = $&ramp_peak_v"
echo "ramp_low_v = $&ramp_low_v"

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
