* Ledro powered-down current, clock running
* =============================================================================
* powerdown.sp                          macro with sequencer, en held low
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/macro_fixture.inc

vsupply   vin_source 0 {vdd}
vlogic    vddl       0 {vddl}
ven       en_source  0 0
vload_set load_set   0 0.1

.control
set num_threads=1
save v(vout) i(vsupply) i(vlogic)
tran 1n 5u 0 5n

* both supplies, averaged over 30 clock periods after reset
meas tran ivin avg i(vsupply) from=2u to=5u
meas tran ivddl avg i(vlogic) from=2u to=5u
let vout_magnitude = abs(v(vout))
meas tran vout_max max vout_magnitude from=2u to=5u
let ipd_ua = -(ivin + ivddl) * 1e6
let ipd_vin_ua = -ivin * 1e6
echo "ipd_ua = $&ipd_ua"
echo "ipd_vin_ua = $&ipd_vin_ua"
echo "vout_off_max_v = $&vout_max"
.endc
.end
