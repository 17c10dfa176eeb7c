* Ledro re-wake from a half-charged domain
* =============================================================================
* rewake.sp                        macro with sequencer, domain at 0.75 V
* =============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/ldo_analog.spice
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/benches/macro_fixture.inc

* The domain starts at 0.75 V with the regulator off, as after a short sleep,
* and 0.1 mA drains it to about 0.62 V by the en edge at 0.5 us.
vsupply   vin_source 0 {vdd}
vlogic    vddl       0 {vddl}
ven       en_source  0 pwl(0 0 500n 0 501n {vddl})
vload_set load_set   0 0.1
.ic v(vout)=0.75

.control
set num_threads=1
save v(vout) v(pgood) v(vddl)
tran 1n 7u 0 5n

meas tran logic_level avg v(vddl) from=0 to=7u
let half = 0.5 * logic_level
meas tran rewake_start_v find v(vout) at=500n
echo "rewake_start_v = $&rewake_start_v"

* into +-2 % of 1.2 V; an output not settled by the end counts as the whole
* 6.5 us window
let deviation = abs(v(vout) - 1.2)
meas tran rewake_end max deviation from=6.5u to=7u
let rewake_settle_us = 6.5
if rewake_end le 0.024
  let last_exit = 1
  meas tran last_exit when deviation=0.024 cross=last from=500n to=7u
  let rewake_settle_us = (last_exit - 500n) * 1e6
else
  echo "re-wake did not settle into 2 % of 1.2 V"
end
echo "rewake_settle_us = $&rewake_settle_us"
meas tran rewake_peak_v max v(vout) from=500n to=7u
echo "rewake_peak_v = $&rewake_peak_v"

* worst error while pgood is asserted, and pgood asserted by the end
let pgood_high = v(pgood) gt half
let error_pct = 100 * abs(v(vout) - 1.2) / 1.2 * pgood_high
meas tran worst_error max error_pct from=0 to=7u
meas tran pgood_end min v(pgood) from=6.5u to=7u
let vout_error_pct = worst_error
if pgood_end lt half
  echo "pgood was not high at the end of the re-wake"
  let vout_error_pct = 100
end
echo "vout_error_pct = $&vout_error_pct"

* longest time with pgood high and the output outside 3 % of 1.2 V, on a
* uniform 1 ns grid
set pgood_threshold = "$&half"
linearize v(vout) v(pgood)
let flagged = (abs(v(vout) - 1.2) gt 0.036) * (v(pgood) gt $pgood_threshold)
let step = time[1] - time[0]
let run = 0
let longest = 0
let k = 0
let points = length(flagged)
while k lt points
  if flagged[k] gt 0.5
    let run = run + step
    if run gt longest
      let longest = run
    end
  else
    let run = 0
  end
  let k = k + 1
end
let pgood_outside_us = longest * 1e6
echo "pgood_outside_us = $&pgood_outside_us"
.endc
.end
