# THRESHOLD SEARCH AND SERVO CURRENT
expect_figures threshold_known {ngspice -b threshold_known.spice} {thr_e 602.5 4 gain_uv_per_e 40.05 0.1 servo_na 0.3 0.001}
expect_figures threshold_preset {ngspice -b threshold_preset.spice} {thr_e 602.5 4}
expect_figures threshold_negative {ngspice -b threshold_negative.spice} {thr_e -498 4 gain_uv_per_e 40.05 0.1}
expect_failure threshold_too_high {ngspice -b threshold_too_high.spice} thr_e
expect_failure threshold_too_low {ngspice -b threshold_too_low.spice} thr_e
expect_failure threshold_unsettled {ngspice -b threshold_unsettled.spice} thr_e
expect_failure threshold_no_gain {ngspice -b threshold_no_gain.spice} thr_e
expect_failure threshold_no_hit {ngspice -b threshold_no_hit.spice} thr_e
