* Ledro output noise, 10 Hz to 100 kHz
* =============================================================================
* noise.sp                                 .noise on vout, sparse solver
* =============================================================================
* KLU breaks .noise in ngspice, so this deck keeps the default sparse solver.

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/benches/analog_fixture.inc

.param iload=20m
vsupply vin_source 0 dc {vdd} ac 1
vlink   pass vout 0
iload   vout 0 dc {iload}

.control
set num_threads=1
noise v(vout) vsupply dec 20 10 100k
setplot noise2
let vout_noise_uvrms = onoise_total * 1e6
echo "vout_noise_uvrms = $&vout_noise_uvrms"
.endc
.end
