# FLOW: ROUTING VIOLATIONS AND SLACK AT EACH CORNER
set flow [list tclsh [file join $root flow popfe_occ.tcl] --figures]
proc flow_case {name} { return [list $name/5_2_route.json $name/slack.txt] }
expect_figures flow_known [list {*}$flow {*}[flow_case flow_known]] \
    {violations 3 0 setup_slack_slow_ns 8.9632 1e-4 hold_slack_slow_ns 0.2443 1e-4 setup_slack_fast_ns 9.6979 1e-4 hold_slack_fast_ns 0.1269 1e-4}
expect_figures flow_negative [list {*}$flow {*}[flow_case flow_negative]] \
    {violations 0 0 setup_slack_slow_ns -0.35 1e-6 hold_slack_slow_ns 0.2 1e-6 setup_slack_fast_ns 1.5 1e-6 hold_slack_fast_ns -0.042 1e-6}
foreach name {flow_route_garbled flow_route_no_total flow_route_fraction flow_route_negative flow_route_missing
              flow_slack_missing_line flow_slack_twice flow_slack_garbled flow_slack_nan flow_slack_unconstrained
              flow_slack_missing} {
    expect_failure $name [list {*}$flow {*}[flow_case $name]] violations
}
