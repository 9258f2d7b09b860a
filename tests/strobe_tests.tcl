# STROBE: HITS AND INJECTED CHARGE
set strobe [list tclsh [file join $root benches strobe.tcl]]
expect_figures strobe_clean [list {*}$strobe strobe_clean] {hits_assert 1 0 hits_release 0 0 charge_e 3000 1}
expect_figures strobe_reversed [list {*}$strobe strobe_reversed] {hits_assert 0 0 hits_release 1 0 charge_e -3000 1}
expect_figures strobe_dead [list {*}$strobe strobe_dead] {hits_assert 0 0 hits_release 0 0 charge_e 0 1}
expect_figures strobe_double_hits [list {*}$strobe strobe_double_hits] {hits_assert 2 0 hits_release 2 0 charge_e 3000 1}
expect_figures strobe_half_gain [list {*}$strobe strobe_half_gain] {charge_e 6000 1}
expect_figures strobe_peak_then_dip [list {*}$strobe strobe_peak_then_dip] {charge_e -2000 1}
expect_figures strobe_dip_then_peak [list {*}$strobe strobe_dip_then_peak] {charge_e 2000 1}
expect_figures strobe_hit_at_release [list {*}$strobe strobe_hit_at_release] {hits_assert 2 0 hits_release 1 0}
expect_failure strobe_garbled [list {*}$strobe strobe_garbled] charge_e
expect_failure strobe_nan [list {*}$strobe strobe_nan] charge_e
expect_failure strobe_no_threshold [list {*}$strobe strobe_no_threshold] charge_e
expect_failure strobe_dead_pad [list {*}$strobe strobe_dead_pad] charge_e
expect_failure strobe_short [list {*}$strobe strobe_short] charge_e
expect_failure strobe_out_of_order [list {*}$strobe strobe_out_of_order] charge_e
expect_failure strobe_missing_folder [list {*}$strobe strobe_no_such_case] charge_e
