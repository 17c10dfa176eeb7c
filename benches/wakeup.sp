* Ledro wake-up from the enable edge
* =============================================================================
* wakeup.sp                             macro with sequencer, en at 0.2 us
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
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
save v(vout) v(pgood)
tran 1n 8u 0 5n

* the end value must be 1.2 V within 3 % and hold the 2 % band for 0.5 us,
* so an output that never rises cannot pass on its own end value
meas tran vout_final avg v(vout) from=7.5u to=8u
meas tran tail_high max v(vout) from=7.5u to=8u
meas tran tail_low min v(vout) from=7.5u to=8u
let band = 0.02 * vout_final
let valid = (abs(vout_final - 1.2) le 0.036) and (tail_high - vout_final le band) and (vout_final - tail_low le band)

let deviation = abs(v(vout) - vout_final)
let settle_us = 7.8
if valid
  let last_exit = 1
  meas tran last_exit when deviation=$&band cross=last from=200n to=8u
  let settle_us = (last_exit - 200n) * 1e6
else
  echo "wake-up output did not end within 3 % of 1.2 V inside its 2 % band"
end
echo "settle_us = $&settle_us"

meas tran vout_peak_v max v(vout) from=200n to=8u
echo "vout_peak_v = $&vout_peak_v"
echo "vout_final_v = $&vout_final"
.endc
.end
