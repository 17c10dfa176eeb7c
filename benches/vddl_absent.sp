* Ledro with vin up before the logic supply
* =============================================================================
* vddl_absent.sp                      vddl at 0, then a ramp with rst_n low
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/macro_fixture.inc

* reset never released, and no clock while the logic supply is absent
.param reset_release=1 clock_level=0
vsupply   vin_source 0 {vdd}
vlogic    vddl       0 pwl(0 0 3u 0 5u {vddl})
ven       en_source  0 0
vload_set load_set   0 0.1

.control
set num_threads=1
save v(vout) i(vsupply)
tran 1n 8u 0 5n

* the output stays down and vin draws only leakage, before and after the ramp
let vout_magnitude = abs(v(vout))
meas tran vout_max_v max vout_magnitude from=0 to=8u
meas tran ivin_absent avg i(vsupply) from=1u to=3u
meas tran ivin_ramped avg i(vsupply) from=6u to=8u
let ivin_ua = -ivin_absent * 1e6
if -ivin_ramped * 1e6 gt ivin_ua
  let ivin_ua = -ivin_ramped * 1e6
end
echo "vout_max_v = $&vout_max_v"
echo "ivin_ua = $&ivin_ua"
.endc
.end
