# HYSTERESIS FLOOR AND RE-CROSSING MARGIN
# The least distance comes right after the forced fall in the first case and at the blanking end in
# the second.
expect_figures floor_known {ngspice -b floor_known.spice} {floor_mv 4.07 0.32 floor_e 97.7 4 vnoise_uv 1017.5 5 margin_mv 0.9 0.5 margin_sigma 0.9 0.5}
expect_figures floor_blanked {ngspice -b floor_blanked.spice} {floor_mv 4.07 0.32 margin_mv 10.9 0.5 margin_sigma 10.7 0.5}
expect_failure floor_stuck {ngspice -b floor_stuck.spice} floor_e
expect_failure floor_noiseless {ngspice -b floor_noiseless.spice} vnoise_uv
expect_failure floor_unsettled {ngspice -b floor_unsettled.spice} floor_e
expect_failure floor_never_again {ngspice -b floor_never_again.spice} margin_mv
expect_failure floor_no_step {ngspice -b floor_no_step.spice} margin_mv
