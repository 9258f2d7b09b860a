# OCCUPANCY COUNTER: FIGURES OF THE BENCH AND THE RESET TEST
set logic [list tclsh [file join $root benches logic.tcl] --figures]
expect_figures logic_clean [list {*}$logic logic_clean] {failures 0 0 unknown_outputs 0 0}
expect_figures logic_mismatches [list {*}$logic logic_mismatches] {failures 3 0 unknown_outputs 0 0}
expect_figures logic_unknown [list {*}$logic logic_unknown] {failures 0 0 unknown_outputs 12 0}
expect_failure logic_pass_with_failures [list {*}$logic logic_pass_with_failures] failures
expect_failure logic_fatal_without_failures [list {*}$logic logic_fatal_without_failures] failures
expect_failure logic_reset_fatal_clean [list {*}$logic logic_reset_fatal_clean] failures
expect_failure logic_sequence_fatal [list {*}$logic logic_sequence_fatal] failures
expect_failure logic_garbled [list {*}$logic logic_garbled] failures
expect_failure logic_printed_twice [list {*}$logic logic_printed_twice] failures
expect_failure logic_no_checks [list {*}$logic logic_no_checks] failures
expect_failure logic_more_failures_than_checks [list {*}$logic logic_more_failures_than_checks] failures
expect_failure logic_too_many_unknown [list {*}$logic logic_too_many_unknown] failures
expect_failure logic_no_reset [list {*}$logic logic_no_reset] failures
expect_failure logic_no_status [list {*}$logic logic_no_status] failures
expect_failure logic_bad_status [list {*}$logic logic_bad_status] failures
expect_failure logic_missing_folder [list {*}$logic logic_no_such_case] failures
