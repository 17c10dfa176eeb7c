* Ledro bias cell start-up, enable edge to settled current
* ============================================================================
* startup.sp                       bias cell start-up from the enable edge
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------

vsupply       supply         0              pwl(0 0 100n {vdd})
rsupply       supply         vin            0.5
ven           en_drive       0              pwl(0 0 500n 0 501n {vdd})
ren           en_drive       en             1k
ven_b         en_b_drive     0              pwl(0 0 100n {vdd} 500n {vdd} 501n 0)
ren_b         en_b_drive     en_b           1k

* ----------------------------------------------------------------------------
* Cell under test, loaded by the consumers' PMOS diodes
* ----------------------------------------------------------------------------

xdut          vin 0 en en_b amp buf pg bias_cell
vamp          diode_amp      amp            0
vbuf          diode_buf      buf            0
xload_amp     diode_amp      diode_amp      vin vin sg13_hv_pmos w=10u l=1u ng=1 m=1
xload_buf     diode_buf      diode_buf      vin vin sg13_hv_pmos w=10u l=1u ng=1 m=1
xload_pg      pg             pg             vin vin sg13_hv_pmos w=40u l=4u ng=4 m=1

* ----------------------------------------------------------------------------
* Reference copy
* ----------------------------------------------------------------------------

* It has its own supply and a held enable, and vbn is forced near the
* operating point for the initial solution, so it runs whatever its own
* start-up device does.
vsupply_ref   supply_ref     0              {vdd}
rsupply_ref   supply_ref     vin_ref        0.5
xref          vin_ref 0 vin_ref 0 amp_ref buf_ref pg_ref bias_cell
vamp_ref      diode_amp_ref  amp_ref        0
vbuf_ref      diode_buf_ref  buf_ref        0
xload_amp_ref diode_amp_ref  diode_amp_ref  vin_ref vin_ref sg13_hv_pmos w=10u l=1u ng=1 m=1
xload_buf_ref diode_buf_ref  diode_buf_ref  vin_ref vin_ref sg13_hv_pmos w=10u l=1u ng=1 m=1
xload_pg_ref  pg_ref         pg_ref         vin_ref vin_ref sg13_hv_pmos w=40u l=4u ng=4 m=1
.ic v(xref.vbn)=0.7

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
save i(vamp) i(vbuf) i(vamp_ref) i(vsupply)
tran 1n 2.5u 0 1n

let edge = 500n
let stop = 2.5u
meas tran expected  avg i(vamp_ref) from=2.3u to=2.5u
meas tran final     avg i(vamp)     from=2.3u to=2.5u
meas tran on_supply avg i(vsupply)  from=2.3u to=2.5u
meas tran on_amp    avg i(vamp)     from=2.3u to=2.5u
meas tran on_buf    avg i(vbuf)     from=2.3u to=2.5u

* Take the last sample after the edge that lies outside 5% of the reference
* value. A reference that did not start, or a cell that never enters the
* band, leaves the whole run as the figure.
let error = abs(i(vamp) - expected) / max(abs(expected), 1e-12)
let outside = (time ge edge) * (error gt 0.05) * time
let last = vecmax(outside)
if expected lt 1u
  let last = stop
end

let bias_settle_us   = (last - edge) * 1e6
let bias_expected_ua = expected * 1e6
let bias_final_ua    = final * 1e6
let bias_core_ua     = abs(abs(on_supply) - on_amp - on_buf) * 1e6

echo "bias_settle_us = $&bias_settle_us"
echo "bias_expected_ua = $&bias_expected_ua"
echo "bias_final_ua = $&bias_final_ua"
echo "bias_core_ua = $&bias_core_ua"
.endc

.end
