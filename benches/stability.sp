* Ledro loop stability by Middlebrook double injection
* =============================================================================
* stability.sp                       voltage and current injection at vout
* =============================================================================
* The cut is between the pass-device drain and the output node, with the loop
* closed. ledro.loopgain turns the two runs into T, its crossover and margin.

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/benches/analog_fixture.inc

.param iload=20m
vsupply vin_source 0 {vdd}
iload   vout 0 dc {iload}
xmb     pass vout middlebrook

.include $ROOT/benches/stability_probe.inc
.end
