* =============================================================================
* analog_fixture.inc                  ldo_analog with tie cells and domain
* =============================================================================
* The bench adds the vin source (node vin_source), the load and the link
* between pass and vout.

rsupply    vin_source  vin  0.5
vlogic     vddl        0    {vddl}
vreference vref_source 0    0.6
rreference vref_source vref 10k

* enables held by tie cells, since an operating point with latches is not defined
xtie_bias bias_en    vddl 0 sg13g2_tiehi
xtie_amp  amp_en     vddl 0 sg13g2_tiehi
xtie_full full_drive vddl 0 sg13g2_tiehi

xdut vin 0 vddl vref pass vout bias_en amp_en full_drive power_good ldo_analog
xpgood_load power_good_sink power_good vddl 0 sg13g2_buf_1
cdomain vout 0 400p
