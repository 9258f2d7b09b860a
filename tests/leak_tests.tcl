# LEAK SHIFT
expect_figures leak_known {ngspice -b leak_known.spice} {gain_uv_per_e 40.05 0.1 vout_mv 2 0.01 shift_e 49.93 0.2}
expect_figures leak_negative {ngspice -b leak_negative.spice} {vout_mv -2 0.01 shift_e 49.93 0.2}
expect_failure leak_no_gain {ngspice -b leak_no_gain.spice} shift_e
expect_failure leak_unsettled {ngspice -b leak_unsettled.spice} shift_e
expect_failure leak_no_source {ngspice -b leak_no_source.spice} shift_e
