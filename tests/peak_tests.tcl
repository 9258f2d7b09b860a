# PEAK TIME AND GAIN THROUGH benches/peak.inc
expect_figures peak_shaper {ngspice -b peak_shaper.spice} {
    peak_ns 40.50 0.5 gain_uv_per_e 11.788 0.02 swing_mv 36.795 0.06
    pad_peak_ns 54.61 0.5 gain8000_uv_per_e 11.414 0.02 gain300_uv_per_e 11.414 0.02
}
expect_failure peak_inverted {ngspice -b peak_inverted.spice} peak_ns
expect_failure peak_unsettled {ngspice -b peak_unsettled.spice} peak_ns
expect_failure peak_rising {ngspice -b peak_rising.spice} peak_ns
expect_failure peak_no_vout {ngspice -b peak_no_vout.spice} peak_ns
expect_failure peak_short_list {ngspice -b peak_short_list.spice} peak_ns
expect_failure peak_no_charges {ngspice -b peak_no_charges.spice} peak_ns
