* Ledro output noise, 10 Hz to 100 kHz
* =============================================================================
* noise.sp                                 .noise on vout, sparse solver
* =============================================================================
* ngspice has no .noise with KLU, which signoff/ldo.toml asks for, so this
* deck sets the sparse solver back.

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/benches/analog_fixture.inc

.param iload=20m
vsupply vin_source 0 dc {vdd} ac 1
vlink   pass vout 0
* The load follows the output below 0.1 V, as the domain does. An ideal
* current source also admits an operating point with the output driven below
* ground, where the soft-start follower shorts the reference to fb. At 1.2 V
* the load's slope is zero, so the small-signal result is the current
* source's.
bload   vout 0 i = {iload} * 0.5 * (1 + tanh((v(vout) - 0.05) / 0.015))

.option sparse

.control
set num_threads=1
noise v(vout) vsupply dec 20 10 100k
setplot noise2
let vout_noise_uvrms = onoise_total * 1e6
echo "vout_noise_uvrms = $&vout_noise_uvrms"
.endc
.end
