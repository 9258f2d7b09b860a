package require json

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} { fail "$path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# FIGURES
proc route_violations {path} {
    if {[catch {json::json2dict [read_text $path]} metrics]} { fail "$path is not JSON: $metrics" }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} { fail "$path has no $key" }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value] || $value < 0} { fail "$path: $key is '$value'" }
    return $value
}

# Each slack line once, a finite number of ns; a corner with no timed path prints OpenSTA's infinity.
proc corner_slacks {path} {
    set text [read_text $path]
    set slacks {}
    foreach check {setup hold} {
        foreach corner {slow fast} {
            set name ${check}_slack_${corner}_ns
            set lines [regexp -all -inline -line "^$name\\s*=.*$" $text]
            if {[llength $lines] != 1} { fail "$path prints $name [llength $lines] times, not once" }
            if {![regexp "^$name\\s*=\\s*(\\S+)\\s*$" [lindex $lines 0] -> value]
                || ![string is double -strict $value] || [string match -nocase *n* $value]} {
                fail "$path: unreadable line '[lindex $lines 0]'"
            }
            if {abs($value) >= 1e6} { fail "$path: $name = $value, so no path is timed at $corner" }
            lappend slacks $name $value
        }
    }
    return $slacks
}

proc figures {route_json slack_file {first {}}} {
    set violations [route_violations $route_json]
    set slacks [corner_slacks $slack_file]
    foreach {name value} $first { puts "$name = $value" }
    puts "violations = $violations"
    foreach {name value} $slacks { puts "$name = $value" }
}

if {[lindex $argv 0] eq "--figures"} {
    if {$argc != 3} { fail "usage: tclsh popfe_occ.tcl --figures ROUTE_JSON SLACK_LOG" }
    figures {*}[lrange $argv 1 2]
    exit 0
}

# DESIGN
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set folder [file join $root build flow]
set lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set slow_lib [file join $lib sky130_fd_sc_hd__ss_100C_1v60.lib]
set fast_lib [file join $lib sky130_fd_sc_hd__ff_n40C_1v95.lib]
set sdc [file join $folder popfe_occ.sdc]
set post_cts [file join $folder post_cts.tcl]
foreach stage {logs objects reports results} { file delete -force [file join $folder $stage] }
file mkdir $folder

write_text [file join $folder config.mk] "export DESIGN_NAME = popfe_occ
export DESIGN_NICKNAME = popfe_occ
export PLATFORM = sky130hd
export VERILOG_FILES = [file join $root rtl popfe_occ.sv]
export SDC_FILE = $sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 25000
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5
export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $post_cts
export POPFE_SDC = $sdc
"

write_text $sdc {current_design popfe_occ

# CLOCKS
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
# hit clocks the toggle flop alone. One clk period is far shorter than the channel's double-pulse
# resolution, so it bounds the toggle's own loop with room to spare.
create_clock -name hit -period $clk_period [get_ports hit]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# SYNCHRONOUS PORTS
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {en clr}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {count[*]}]

# ASYNCHRONOUS INPUTS
# pd and mode enter through two-flop synchronisers and rst_n through the reset synchroniser (it also
# clears the hit toggle at once): their delay is bounded to well under a clk period, hold is not checked.
set_input_delay 0.0 -clock clk [get_ports {pd mode rst_n}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {pd mode rst_n}]
set_false_path -hold -from [get_ports {pd mode rst_n}]

# HIT CROSSING
# The toggle enters clk through a two-flop synchroniser: its delay is bounded to well under a clk
# period, hold is not checked.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks hit] -to [get_clocks clk]
set_false_path -hold -from [get_clocks hit] -to [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
}

# The flow repairs timing after the tree is built, with the constraints read again and the clocks
# propagated; SDC_FILE is unset by then, so the path comes under a name of its own.
write_text $post_cts {set ::clock_tree_built 1
source $::env(POPFE_SDC)
repair_timing_helper
detailed_placement
}

# FLOW
set cores [expr {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne "" ? $env(NUM_CORES) : 2}]
set env(NUM_CORES) $cores
set env(TMPDIR) /tmp
set start [clock seconds]
if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $folder config.mk] \
        WORK_HOME=$folder >[file join $folder flow.log] 2>@1} message]} {
    fail "the flow failed ([string trim $message]); see [file join $folder flow.log]"
}
set seconds [expr {[clock seconds] - $start}]

# SLACK AT EACH CORNER
set results [file join $folder results sky130hd popfe_occ base]
foreach file {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $file]]} { fail "the flow wrote no $file" }
}
set slack_script [file join $folder slack.tcl]
write_text $slack_script "define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock \[all_clocks\]
foreach corner {slow fast} {
    puts \"setup_slack_\${corner}_ns = \[sta::worst_slack -max -corner \$corner\]\"
    puts \"hold_slack_\${corner}_ns = \[sta::worst_slack -min -corner \$corner\]\"
}
"
set slack_file [file join $folder slack.txt]
if {[catch {exec openroad -exit -no_init $slack_script >$slack_file 2>@1} message]} {
    fail "openroad could not time the routed design ($message); see $slack_file"
}

figures [file join $folder logs sky130hd popfe_occ base 5_2_route.json] $slack_file [list flow_seconds $seconds]
