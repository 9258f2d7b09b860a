# Writes the logic_* and flow_* cases: tclsh tests/cases/logic_make_cases.tcl, from the project's root.
set cases [file join tests cases]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# BENCH AND RESET LOGS
proc bench_log {failures checks} {
    set text "model_pulses = 671\nmodel_hits = 566\n"
    for {set i 0} {$i < min($failures, 5)} {incr i} {
        append text "mismatch model lane, mixed charges at [expr {100 + $i}].000 us: count 40, expected 80\n"
    }
    append text "checks = $checks\nfailures = $failures\n"
    if {$failures > 0} {
        append text "FATAL: benches/popfe_occ_tb.sv:478: $failures of $checks checks failed\n"
        append text "       Time: 21920975000300  Scope: popfe_occ_tb\n"
    } else {
        append text "benches/popfe_occ_tb.sv:480: \$finish called at 21920975000300 (1fs)\n"
    }
    return $text
}

proc reset_log {unknown} {
    set text "unknown_outputs = $unknown\n"
    if {$unknown > 0} {
        append text "FATAL: benches/popfe_occ_reset.sv:33: count bits are unknown after reset\n"
    } else {
        append text "benches/popfe_occ_reset.sv:34: \$finish called at 2690500 (1ps)\n"
    }
    return $text
}

proc logic_case {name bench bench_status reset reset_status} {
    global cases
    set folder [file join $cases $name]
    file delete -force $folder
    foreach {file text} [list bench.out $bench bench.status $bench_status reset.out $reset reset.status $reset_status] {
        if {$text ne "-"} { write_file [file join $folder $file] $text }
    }
}

logic_case logic_clean [bench_log 0 41] "0\n" [reset_log 0] "0\n"
logic_case logic_mismatches [bench_log 3 41] "1\n" [reset_log 0] "0\n"
logic_case logic_unknown [bench_log 0 41] "0\n" [reset_log 12] "1\n"
logic_case logic_pass_with_failures [bench_log 2 41] "0\n" [reset_log 0] "0\n"
logic_case logic_fatal_without_failures [bench_log 0 41] "1\n" [reset_log 0] "0\n"
logic_case logic_reset_fatal_clean [bench_log 0 41] "0\n" [reset_log 0] "1\n"
logic_case logic_sequence_fatal \
    "model_pulses = 20\nFATAL: benches/popfe_occ_tb.sv:196: bench sequence: the model gives a threshold\n" "1\n" \
    [reset_log 0] "0\n"
logic_case logic_garbled [string map {"failures = 3" "failures = 3x"} [bench_log 3 41]] "1\n" [reset_log 0] "0\n"
logic_case logic_printed_twice "[bench_log 0 41]failures = 0\n" "0\n" [reset_log 0] "0\n"
logic_case logic_no_checks [bench_log 0 0] "0\n" [reset_log 0] "0\n"
logic_case logic_more_failures_than_checks [bench_log 50 41] "1\n" [reset_log 0] "0\n"
logic_case logic_too_many_unknown [bench_log 0 41] "0\n" [reset_log 13] "1\n"
logic_case logic_no_reset [bench_log 0 41] "0\n" - -
logic_case logic_no_status [bench_log 0 41] - [reset_log 0] "0\n"
logic_case logic_bad_status [bench_log 0 41] "exited\n" [reset_log 0] "0\n"

# ROUTE METRICS AND SLACK LOGS
proc route_json {errors} {
    set text "{\n  \"detailedroute__route__wirelength\": 4127,\n"
    foreach {iteration count} {0 86 1 16 2 21 3 0} {
        append text "  \"detailedroute__route__drc_errors__iter:$iteration\": $count,\n"
    }
    if {$errors ne "-"} { append text "  \"detailedroute__route__drc_errors\": $errors,\n" }
    append text "  \"detailedroute__antenna__violating__nets\": 0\n}\n"
    return $text
}

proc slack_log {setup_slow hold_slow setup_fast hold_fast} {
    set text "OpenROAD 26Q2\nFeatures included (+) or not (-): +GPU +GUI +Python\n"
    append text "\[INFO ODB-0227\] LEF file: sky130_fd_sc_hd.tlef, created 13 layers\n"
    foreach {name value} [list setup_slack_slow_ns $setup_slow hold_slack_slow_ns $hold_slow \
                              setup_slack_fast_ns $setup_fast hold_slack_fast_ns $hold_fast] {
        if {$value ne "-"} { append text "$name = $value\n" }
    }
    return $text
}

proc flow_case {name route slack} {
    global cases
    set folder [file join $cases $name]
    file delete -force $folder
    if {$route ne "-"} { write_file [file join $folder 5_2_route.json] $route }
    if {$slack ne "-"} { write_file [file join $folder slack.txt] $slack }
}

flow_case flow_known [route_json 3] [slack_log 8.963162910023415 0.24426994451882322 9.69793606203216 0.12685231002445932]
flow_case flow_negative [route_json 0] [slack_log -0.35 0.2 1.5 -0.042]
flow_case flow_route_garbled "{\n  \"detailedroute__route__drc_errors\": 3,\n" [slack_log 9.0 0.2 9.7 0.1]
flow_case flow_route_no_total [route_json -] [slack_log 9.0 0.2 9.7 0.1]
flow_case flow_route_fraction [route_json 2.5] [slack_log 9.0 0.2 9.7 0.1]
flow_case flow_route_negative [route_json -1] [slack_log 9.0 0.2 9.7 0.1]
flow_case flow_route_missing - [slack_log 9.0 0.2 9.7 0.1]
flow_case flow_slack_missing_line [route_json 0] [slack_log 9.0 0.2 9.7 -]
flow_case flow_slack_twice [route_json 0] "[slack_log 9.0 0.2 9.7 0.1]hold_slack_fast_ns = 0.3\n"
flow_case flow_slack_garbled [route_json 0] [slack_log 9.0 0.2 abc 0.1]
flow_case flow_slack_nan [route_json 0] [slack_log 9.0 nan 9.7 0.1]
flow_case flow_slack_unconstrained [route_json 0] [slack_log 9.0 0.2 9.7 1e+30]
flow_case flow_slack_missing [route_json 0] -
