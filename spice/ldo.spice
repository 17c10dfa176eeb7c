* =============================================================================
* ldo.spice                            Ledro macro, analog top and sequencer
* =============================================================================

.subckt ldo vin vout vss vddl vref clk rst_n en pgood

xanalog vin vss vddl vref vout vout bias_en amp_en full_drive power_good ldo_analog
xsequencer vddl vss clk rst_n en power_good bias_en amp_en full_drive pgood sequencer

* enable routes from the logic to the shifters, and power_good back
xwire_bias_en bias_en    vss cparasitic c=15f
xwire_amp_en  amp_en     vss cparasitic c=15f
xwire_full    full_drive vss cparasitic c=15f
xwire_pgood   power_good vss cparasitic c=15f

.ends ldo
