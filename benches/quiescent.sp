* Ledro quiescent current after wake-up
* =============================================================================
* quiescent.sp                          macro with sequencer, 6 to 8 us average
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/macro_fixture.inc

.param iload=20m
vsupply   vin_source 0 {vdd}
vlogic    vddl       0 {vddl}
ven       en_source  0 pwl(0 0 200n 0 201n {vddl})
vload_set load_set   0 {iload * 1000}

.control
set num_threads=1
save v(vout) i(vsupply) i(vlogic) i(vload_meter)
tran 1n 8u 0 5n

* ground current of both supplies less the load, after the wake-up
meas tran ivin avg i(vsupply) from=6u to=8u
meas tran ivddl avg i(vlogic) from=6u to=8u
meas tran iload_mean avg i(vload_meter) from=6u to=8u
meas tran vout_mean avg v(vout) from=6u to=8u
let iq_ua = (-ivin - ivddl - iload_mean) * 1e6
echo "iq_ua = $&iq_ua"
echo "vout_mean_v = $&vout_mean"
.endc
.end
