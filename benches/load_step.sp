* Ledro load step: undershoot and recovery
* =============================================================================
* load_step.sp                   1 to 20 mA in 100 ns, then release steps
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/benches/analog_fixture.inc

vsupply vin_source 0 {vdd}
vlink   pass vout 0

* 1 -> 20 -> 1 mA, then 20 -> 5 and 20 -> 10 mA releases, every edge 100 ns
iload vout 0 pwl(0 1m 3u 1m 3.1u 20m 8u 20m 8.1u 1m 11u 1m 11.1u 20m
+                14u 20m 14.1u 5m 17u 5m 17.1u 20m 20u 20m 20.1u 10m)

.control
set num_threads=1
save v(vout) i(vlink)
tran 0.5n 23u 0 1n

* undershoot against the settled output before the step
meas tran vout_before avg v(vout) from=2.5u to=3u
meas tran vout_low min v(vout) from=3u to=6u
let undershoot_mv = 1000 * (vout_before - vout_low)
echo "undershoot_mv = $&undershoot_mv"

* overshoot on the 20 -> 1 mA release
meas tran vout_high max v(vout) from=8u to=11u
let release_overshoot_mv = 1000 * (vout_high - vout_before)
echo "release_overshoot_mv = $&release_overshoot_mv"

* settling after each release, into +-2 % of 1.2 V; an output still outside
* the band at the window's end counts as the whole window. last_exit starts
* at 1 s, because a failed meas would keep the previous pass's value.
let deviation = abs(v(vout) - 1.2)
let band = 0.024
let recovery_settle_us = 0
let release_start = vector(2)
let release_start[0] = 14u
let release_start[1] = 20u
let release_index = 0
while release_index < 2
  let start = release_start[release_index]
  let stop = start + 3u
  let tail = stop - 0.2u
  meas tran deviation_peak max deviation from=$&start to=$&stop
  meas tran deviation_end avg deviation from=$&tail to=$&stop
  let settle = 0
  if deviation_end > band
    let settle = 3
  else
    if deviation_peak > band
      let last_exit = 1
      meas tran last_exit when deviation=0.024 cross=last from=$&start to=$&stop
      let settle = (last_exit - start) * 1e6
    end
  end
  if settle > recovery_settle_us
    let recovery_settle_us = settle
  end
  let release_index = release_index + 1
end
echo "recovery_settle_us = $&recovery_settle_us"
.endc
.end
