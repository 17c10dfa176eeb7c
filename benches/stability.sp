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
* The load follows the output below 0.1 V, as the domain does. An ideal
* current source also admits an operating point with the output driven below
* ground, where the soft-start follower shorts the reference to fb. At 1.2 V
* the load's slope is zero, so the small-signal result is the current
* source's.
bload   vout 0 i = {iload} * 0.5 * (1 + tanh((v(vout) - 0.05) / 0.015))
xmb     pass vout middlebrook

.include $ROOT/benches/stability_probe.inc
.end
