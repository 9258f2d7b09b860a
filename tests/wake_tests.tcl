# WAKE: SETTLING AFTER PD, MODE TOGGLE, POWER-UP AND FALSE HITS
set wake [list tclsh [file join $root benches wake.tcl]]
expect_figures wake_clean [list {*}$wake wake_clean] \
    {wake_us 94.0 0.01 toggle_e 500 0.1 toggle_us 2790 0.01 false_hits 0 0 powerup_us 29000 0.01 powerup_hits 2 0}
expect_figures wake_half_gain [list {*}$wake wake_half_gain] \
    {wake_us 97.0 0.01 toggle_e 1000 0.1 toggle_us 2890 0.01 powerup_us 29500 0.01}
expect_figures wake_toggle_late_larger [list {*}$wake wake_toggle_late_larger] {toggle_e 1000 0.1 toggle_us 2890 0.01}
expect_figures wake_instant [list {*}$wake wake_instant] {wake_us 0 0.001}
expect_figures wake_false_hits [list {*}$wake wake_false_hits] {false_hits 2 0 powerup_hits 2 0}
expect_figures wake_hit_at_wake_end [list {*}$wake wake_hit_at_wake_end] {wake_us 94.0 0.01 false_hits 1 0}
expect_figures wake_toggle_window [list {*}$wake wake_toggle_window] {toggle_e 500 0.1 toggle_us 25.8 0.01}
expect_failure wake_pd_unsettled [list {*}$wake wake_pd_unsettled] wake_us
expect_failure wake_power_late [list {*}$wake wake_power_late] powerup_us
expect_failure wake_garbled [list {*}$wake wake_garbled] wake_us
expect_failure wake_nan [list {*}$wake wake_nan] wake_us
expect_failure wake_no_power_file [list {*}$wake wake_no_power_file] wake_us
expect_failure wake_no_gain [list {*}$wake wake_no_gain] wake_us
expect_failure wake_no_toggle [list {*}$wake wake_no_toggle] wake_us
expect_failure wake_no_quiet [list {*}$wake wake_no_quiet] wake_us
expect_failure wake_mode_short [list {*}$wake wake_mode_short] toggle_e
expect_failure wake_missing_folder [list {*}$wake wake_no_such_case] wake_us
