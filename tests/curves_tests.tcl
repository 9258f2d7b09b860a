# S-CURVE FIT OF model/curves.tcl
set curves [list tclsh [file join $root model curves.tcl] fit]
set known {mid_fast_1000_e 1000 0.5 sigma_fast_1000_e 90 0.5 mid_slow_600_e 620 0.5 sigma_slow_600_e 60 0.5}
expect_figures curves_known [list {*}$curves curves_known.txt] $known
expect_figures curves_known_reversed [list {*}$curves curves_known_reversed.txt] $known
foreach case {falling step no_crossing no_rows garbled short_row hits_over_trials nan} {
    expect_failure curves_$case [list {*}$curves curves_$case.txt] sigma_fast_1000_e
}
expect_failure curves_missing_table [list {*}$curves curves_no_such_table.txt] sigma_fast_1000_e
