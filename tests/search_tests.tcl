# THRESHOLD SEARCH AT 1000 E
expect_figures search_known {ngspice -b search_known.spice} {gain_uv_per_e 40.05 0.1 vth_mv 39.95 0.11}
expect_figures search_late_comparator {ngspice -b search_late_comparator.spice} {vth_mv 29.95 0.11}
expect_failure search_no_pulse {ngspice -b search_no_pulse.spice} vth_mv
expect_failure search_always_high {ngspice -b search_always_high.spice} vth_mv
expect_failure search_dead_hit {ngspice -b search_dead_hit.spice} vth_mv
expect_failure search_unsettled {ngspice -b search_unsettled.spice} vth_mv
