* core.spice ---------------------------------------------------- regulation core

.subckt core vin vss vref vout gate ibias_amp ibias_buf amp_en amp_en_b full_drive full_drive_b
xamp    vin vss vref fb vref_soft drive zero gate preset boost ibias_amp amp_en amp_en_b error_amp
xbuffer vin vss vout gate drive zero preset boost ibias_buf amp_en amp_en_b full_drive full_drive_b gate_buffer
xdiv    vout fb vss divider
.ends core
