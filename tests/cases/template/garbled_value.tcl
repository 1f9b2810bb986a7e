# ==========================================================================
# garbled_value.tcl
# Kit template with a letter in one value
# ==========================================================================

set template(cell_height)        3.780
set template(site_width)         0.480
set template(rail_width)         0.44o
set template(nwell_bottom)       1.750
set template(nwell_top)          4.170
set template(nwell_overhang)     0.240
set template(psd_tap_bottom)    -0.180
set template(psd_tap_top)        0.180
set template(psd_pmos_bottom)    1.760
set template(psd_pmos_top)       3.600
set template(tap_vss_bottom)    -0.150
set template(tap_vss_top)        0.150
set template(tap_vdd_bottom)     3.630
set template(tap_vdd_top)        3.930
set template(tap_cut_size)       0.160
set template(tap_cut_offset)     0.160
set template(tap_cut_pitch)      0.480
