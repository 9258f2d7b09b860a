# LEAKAGE STEP: RECOVERY AFTER EACH STEP AND HITS A PULSE
set leakstep [list tclsh [file join $root benches leakstep.tcl]]
expect_figures leakstep_clean [list {*}$leakstep leakstep_clean] \
    {recover_up_us 485.01 0.05 recover_down_us 950.01 0.05 recover_us 950.01 0.05 pulses 43 0 lost_hits 3 0 extra_hits 1 0}
expect_figures leakstep_half_gain [list {*}$leakstep leakstep_half_gain] \
    {recover_up_us 492.51 0.05 recover_down_us 975.01 0.05 recover_us 975.01 0.05}
expect_figures leakstep_up_slower [list {*}$leakstep leakstep_up_slower] \
    {recover_up_us 776.01 0.05 recover_down_us 475.01 0.05 recover_us 776.01 0.05}
expect_figures leakstep_doubled [list {*}$leakstep leakstep_doubled] {lost_hits 4 0 extra_hits 2 0}
expect_failure leakstep_unsettled [list {*}$leakstep leakstep_unsettled] recover_us
expect_failure leakstep_down_too_late [list {*}$leakstep leakstep_down_too_late] recover_us
expect_failure leakstep_garbled [list {*}$leakstep leakstep_garbled] recover_us
expect_failure leakstep_nan [list {*}$leakstep leakstep_nan] recover_us
expect_failure leakstep_no_window [list {*}$leakstep leakstep_no_window] recover_us
expect_failure leakstep_wide_window [list {*}$leakstep leakstep_wide_window] recover_us
expect_failure leakstep_reversed [list {*}$leakstep leakstep_reversed] recover_us
expect_failure leakstep_short [list {*}$leakstep leakstep_short] recover_us
expect_failure leakstep_no_data [list {*}$leakstep leakstep_no_data] recover_us
