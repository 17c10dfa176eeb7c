* Ledro regulation: output error over the load range
* =============================================================================
* regulation.sp                          DC load sweep, 0.1 to 20 mA
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/benches/analog_fixture.inc

vsupply vin_source 0 {vdd}
vlink   pass vout 0
iload   vout 0 dc 1m

.control
set num_threads=1
dc iload 0.1m 20m 0.1m

* error against 1.2 V, worst end of the sweep
meas dc vout_max max v(vout)
meas dc vout_min min v(vout)
let vout_error_pct = 100 * max(abs(vout_max - 1.2), abs(vout_min - 1.2)) / 1.2
echo "vout_error_pct = $&vout_error_pct"
echo "vout_min_v = $&vout_min"
echo "vout_max_v = $&vout_max"
.endc
.end
