* Ledro whole-circuit function: wake at 5 mA, then a ramp to 20 mA
* =============================================================================
* function_step.sp                   macro with sequencer, 5 to 20 mA
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/macro_fixture.inc

* wake at 0.2 us at 5 mA and a 1 us ramp to 20 mA at 5.3 us
vsupply   vin_source 0 {vdd}
vlogic    vddl       0 {vddl}
ven       en_source  0 pwl(0 0 200n 0 201n {vddl})
vload_set load_set   0 pwl(0 5 5.3u 5 6.3u 20)

.control
set num_threads=1
save v(vout) v(pgood) v(vddl)
tran 1n 7.3u 0 5n

meas tran logic_level avg v(vddl) from=0 to=7.3u
let half = 0.5 * logic_level

* worst error while pgood is asserted; the ramp and the 0.5 us after it are
* the load-step rows' and are left out
let pgood_high = v(pgood) gt half
let settled = 1 - (time ge 5.3u) * (time le 6.8u)
let error_pct = 100 * abs(v(vout) - 1.2) / 1.2 * pgood_high * settled
meas tran worst_error max error_pct from=0 to=7.3u
meas tran pgood_time integ pgood_high from=0 to=7.3u

* the scenario must really happen: pgood asserted in the run
let vout_error_pct = worst_error
if pgood_time lt 0.3u
  echo "pgood was asserted for less than 0.3 us"
  let vout_error_pct = 100
end
echo "vout_error_pct = $&vout_error_pct"

* peak and lowest output around the ramp
meas tran ramp_peak_v max v(vout) from=5.3u to=7.3u
meas tran ramp_low_v min v(vout) from=5.3u to=7.3u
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
