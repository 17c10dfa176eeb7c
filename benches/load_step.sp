* Ledro load step: undershoot and recovery
* =============================================================================
* load_step.sp                   1 to 20 mA in 100 ns, then release steps
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/benches/analog_fixture.inc

vsupply vin_source 0 {vdd}
vlink   pass vout 0

* 1 -> 20 -> 1 mA, then 20 -> 5 and 20 -> 10 mA releases, every edge 100 ns,
* set in mA on load_set
vload_set load_set 0 pwl(0 1 3u 1 3.1u 20 8u 20 8.1u 1 11u 1 11.1u 20
+                        14u 20 14.1u 5 17u 5 17.1u 20 20u 20 20.1u 10)

* The load follows the output below 0.1 V, as the domain does. An ideal
* current source also admits an operating point with the pass device off and
* the output driven far below ground.
bload vout 0 i = v(load_set) * 1m * 0.5 * (1 + tanh((v(vout) - 0.05) / 0.015))

.control
set num_threads=1
save v(vout) i(vlink)
tran 0.5n 23u 0 1n
wrdata load_step.txt v(vout) i(vlink)

* undershoot against the settled output before each 1 -> 20 mA step; the
* second step follows a release, and the worse of the two counts
meas tran vout_before avg v(vout) from=2.5u to=3u
meas tran vout_low min v(vout) from=3u to=6u
meas tran vout_before_2 avg v(vout) from=10.5u to=11u
meas tran vout_low_2 min v(vout) from=11u to=14u
let undershoot_1 = 1000 * (vout_before - vout_low)
let undershoot_2 = 1000 * (vout_before_2 - vout_low_2)
let undershoot_mv = max(undershoot_1, undershoot_2)
echo "undershoot_mv = $&undershoot_mv"

* highest output after each step up
meas tran step_peak_1 max v(vout) from=3u to=8u
meas tran step_peak_2 max v(vout) from=11u to=14u
meas tran step_peak_3 max v(vout) from=17u to=20u
let step_peak_v = max(step_peak_1, max(step_peak_2, step_peak_3))
echo "step_peak_v = $&step_peak_v"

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

* lowest output after the releases
meas tran release_low_1 min v(vout) from=8u to=11u
meas tran release_low_2 min v(vout) from=14u to=17u
meas tran release_low_3 min v(vout) from=20u to=23u
let release_low_v = min(release_low_1, min(release_low_2, release_low_3))
echo "release_low_v = $&release_low_v"
meas tran release_peak_1 max v(vout) from=8u to=11u
meas tran release_peak_2 max v(vout) from=14u to=17u
meas tran release_peak_3 max v(vout) from=20u to=23u
let release_peak_v = max(release_peak_1, max(release_peak_2, release_peak_3))
echo "release_peak_v = $&release_peak_v"
.endc
.end
