* =============================================================================
* stability_probe.inc                  Middlebrook injection across a loop cut
* =============================================================================
*
* Instantiate exactly once, as xmb, with a on the driving side of the cut and
* b on the loaded side (xmb pass vout middlebrook), and include this file. The
* control block below runs the voltage and the current injection as two .ac
* sweeps at the same operating point and writes middlebrook.txt for
* "python3 -m ledro.loopgain". The sweep starts low enough for T to be real and
* positive at its first point, which the post script checks.

* -----------------------------------------------------------------------------
* Injection elements
* -----------------------------------------------------------------------------

.param mb_vac = 1
.param mb_iac = 0

* All three voltage sources are 0 V at DC, so the cut is a short for the
* operating point. vinject's positive terminal faces b and iinject drives
* current into nb, the sign convention that ledro.loopgain checks.
.subckt middlebrook a b
vsense_a  a   na  dc 0
vinject   nb  na  dc 0 ac {mb_vac}
vsense_b  nb  b   dc 0
iinject   0   nb  dc 0 ac {mb_iac}
.ends middlebrook

* -----------------------------------------------------------------------------
* Two injections and the data file
* -----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Plots are named by their run, so the deck may run analyses of its own first
ac dec 20 1m 1g
set mb_voltage_run = $curplot

alterparam mb_vac = 0
alterparam mb_iac = 1
reset
ac dec 20 1m 1g
set mb_current_run = $curplot

wrdata middlebrook.txt {$mb_voltage_run}.v(xmb.na) {$mb_voltage_run}.v(xmb.nb) {$mb_current_run}.i(v.xmb.vinject) {$mb_current_run}.i(v.xmb.vsense_b)
let mb_rows = length(frequency)
echo "rows $&mb_rows" >> middlebrook.txt
.endc
