* Ledro power-good detector: thresholds, delay and current
* =============================================================================
* power_good.sp                          detector with its bias cell, vout swept
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, reference and enable
* -----------------------------------------------------------------------------

vsupply    vin_source  0          {vdd}
rsupply    vin_source  vin        0.5
vdetector  vin         vin_pg     0
vlogic     vddl        0          {vddl}
vreference vref_source 0          0.6
rreference vref_source vref       10k
ven        en_drive    0          pwl(0 0 1u 0 1.01u {vdd})
ren        en_drive    en         1k
ven_b      en_b_drive  0          pwl(0 {vdd} 1u {vdd} 1.01u 0)
ren_b      en_b_drive  en_b       1k

* output: held at 1.2 V, a step to 1.160 V and back, then from 12 us
* staircases of 0.2 mV and 8 us up from 1.165 V to 1.174 V and down to
* 1.163 V, so each threshold is read statically to within one step
.func stair(n) {1.165 + 0.0002 * (min(n, 45) - max(n - 45, 0))}
vout_step  step_node   0 pwl(0 1.2 5u 1.2 5.01u 1.16 8u 1.16 8.01u 1.2)
bout_set   vout_source 0 v = time < 12u ? v(step_node) : stair(floor((time - 12u) / 8u))
rout       vout_source vout       1

* -----------------------------------------------------------------------------
* Detector, its bias cell and its loads
* -----------------------------------------------------------------------------

xbias      vin 0 en en_b amp buf ibias_pg bias_cell
xload_amp  amp amp vin vin sg13_hv_pmos w=10u l=1u ng=1 m=1
xload_buf  buf buf vin vin sg13_hv_pmos w=10u l=1u ng=1 m=1
xdut       vin_pg 0 vddl vref vout en en_b ibias_pg power_good power_good
cwire      power_good 0 15f
xsync      sync_out power_good vddl 0 sg13g2_buf_1

.control
set num_threads=1
save v(vout) v(power_good) v(vddl) i(vdetector)
tran 2n 820u 0 20n

let half = 0.5 * v(vddl)

* off: no current, output low
meas tran off_current avg i(vdetector) from=0.5u to=1u
meas tran off_level max v(power_good) from=0.2u to=1u
let ioff_ua = abs(off_current) * 1e6
echo "ioff_ua = $&ioff_ua"
echo "off_level_v = $&off_level"

* on: current at 1.2 V, and power_good high before the step
meas tran on_current avg i(vdetector) from=4u to=5u
let ion_ua = abs(on_current) * 1e6
echo "ion_ua = $&ion_ua"
meas tran on_level min v(power_good) from=4u to=5u

* delays from the band edge (1.164 V) to power_good at half vddl, and from
* the step back to 1.2 V
meas tran fall_at when v(power_good)=half fall=1 from=5u to=8u
meas tran rise_at when v(power_good)=half rise=1 from=8u to=10u
let fall_delay_ns = (fall_at - 5.0090u) * 1e9
let rise_delay_ns = (rise_at - 8.0u) * 1e9
if on_level lt half
  echo "power_good was not high at 1.2 V"
  let fall_delay_ns = 1e4
end
echo "fall_delay_ns = $&fall_delay_ns"
echo "rise_delay_ns = $&rise_delay_ns"

* thresholds: the step on which power_good switched
meas tran rise_time when v(power_good)=half rise=1 from=12u to=372u
meas tran fall_time when v(power_good)=half fall=1 from=372u to=820u
meas tran rise_threshold_v find v(vout) at=rise_time
meas tran fall_threshold_v find v(vout) at=fall_time
let hysteresis_mv = (rise_threshold_v - fall_threshold_v) * 1e3
echo "rise_threshold_v = $&rise_threshold_v"
echo "fall_threshold_v = $&fall_threshold_v"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
