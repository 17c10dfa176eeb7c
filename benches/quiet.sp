* Ledro quiet output at a constant load
* =============================================================================
* quiet.sp                       no limit cycle at a constant load
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/benches/analog_fixture.inc

.param iload=20m
vsupply vin_source 0 {vdd}
vlink   pass vout 0
vmeter  vout load 0
* the load follows the output below 0.1 V, as the domain does, which
* removes an operating point with the output driven below ground
bload   load 0 i = {iload} * 0.5 * (1 + tanh((v(load) - 0.05) / 0.015))

* A converged operating point of an unstable loop can sit still for
* microseconds, so a 2 pC kick (about 5 mV on the domain) at 50 ns starts
* any limit cycle. Kept small because the loop's slow tail after it is
* still in the window (about 1.4 mV at typical, 0.1 mA).
ikick   vout 0 pulse(0 0.2m 50n 1n 1n 9n 10u)

.control
set num_threads=1
save v(vout) i(vsupply) i(vlogic) i(vmeter)
tran 0.2n 2u 0 1n

* output excursion over the last microsecond
meas tran vout_high max v(vout) from=1u to=2u
meas tran vout_low min v(vout) from=1u to=2u
meas tran vout_mean avg v(vout) from=1u to=2u
let vout_ptp_mv = 1000 * (vout_high - vout_low)

* an output held flat away from 1.2 V is no quiet output, so the figure
* becomes its distance from 1.2 V
let vout_offset_mv = 1000 * abs(vout_mean - 1.2)
if vout_offset_mv > 120
  let vout_ptp_mv = vout_offset_mv
end
echo "vout_ptp_mv = $&vout_ptp_mv"
echo "vout_mean_v = $&vout_mean"

* ground current of vin and vddl less the load, averaged over the window;
* the amplifier's and gate buffer's own supply currents are not reached
* from outside the core, so the whole ground current stands for them
meas tran ivin avg i(vsupply) from=1u to=2u
meas tran ivddl avg i(vlogic) from=1u to=2u
meas tran iload_mean avg i(vmeter) from=1u to=2u
let idle_current_ua = (-ivin - ivddl - iload_mean) * 1e6
echo "idle_current_ua = $&idle_current_ua"
.endc
.end
