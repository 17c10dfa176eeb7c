* =============================================================================
* ldo_analog.spice                     Ledro analog top, pass and vout apart
* =============================================================================

.subckt ldo_analog vin vss vddl vref pass vout bias_en amp_en full_drive power_good

* -----------------------------------------------------------------------------
* Level shifters, vddl to vin
* -----------------------------------------------------------------------------
xshift_bias vin vss vddl bias_en    bias_en_hv bias_en_hv_b level_shifter
xshift_amp  vin vss vddl amp_en     amp_en_hv  amp_en_hv_b  level_shifter
xshift_full vin vss vddl full_drive full_hv    full_hv_b    level_shifter

* -----------------------------------------------------------------------------
* Bias, regulation core and pass device
* -----------------------------------------------------------------------------
xbias vin vss bias_en_hv bias_en_hv_b ibias_amp ibias_buf ibias_pg bias_cell
xcore vin vss vref vout gate ibias_amp ibias_buf amp_en_hv amp_en_hv_b
+     full_hv full_hv_b core
xpass vin gate pass pass_device

* -----------------------------------------------------------------------------
* Power-good detector on the output
* -----------------------------------------------------------------------------
* It runs from the bias enable, so its comparator has settled before SOFT.
xpgood vin vss vddl vref vout bias_en_hv bias_en_hv_b ibias_pg power_good
+      power_good

* -----------------------------------------------------------------------------
* Estimated wire loads between blocks
* -----------------------------------------------------------------------------
* the gate route crosses the pass array, the bias lines run the macro's height.
* vin carries the pass array's n-well and the rail grid, about 2 pF; without
* it the rail is a bare 0.5 Ohm node and ngspice stalls on enable edges.
xwire_vin       vin          vss cparasitic c=2p
xwire_gate      gate         vss cparasitic c=60f
xwire_ibias_amp ibias_amp    vss cparasitic c=25f
xwire_ibias_buf ibias_buf    vss cparasitic c=25f
xwire_ibias_pg  ibias_pg     vss cparasitic c=25f
xwire_vref      vref         vss cparasitic c=20f
xwire_bias_en   bias_en_hv   vss cparasitic c=20f
xwire_bias_en_b bias_en_hv_b vss cparasitic c=20f
xwire_pgood     power_good   vss cparasitic c=10f
xwire_amp_en    amp_en_hv    vss cparasitic c=15f
xwire_amp_en_b  amp_en_hv_b  vss cparasitic c=15f
xwire_full      full_hv      vss cparasitic c=10f
xwire_full_b    full_hv_b    vss cparasitic c=10f

.ends ldo_analog
