* Ledro supply rejection at 10 kHz
* =============================================================================
* psrr.sp                                 vin ripple to vout, small signal
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/benches/analog_fixture.inc

.param iload=20m
vsupply vin_source 0 dc {vdd} ac 1
vlink   pass vout 0
iload   vout 0 dc {iload}

.control
set num_threads=1
ac lin 1 10k 10k
let gain = abs(v(vout))
let psrr_db = -20 * log10(mean(gain))
echo "psrr_db = $&psrr_db"
.endc
.end
