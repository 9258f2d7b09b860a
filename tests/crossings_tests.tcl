# CROSSINGS TABLE
set crossings [list tclsh [file join $root crossings crossings.tcl] table [file join $cases crossings_config.toml]]
set scratch [file join $root build tests]
file mkdir $scratch

# Result column of each line of the results table, by crossing, bench, mode and conditions.
proc crossing_results {path} {
    set results [dict create]
    if {![file readable $path]} { return $results }
    set channel [open $path]
    set inside 0
    foreach line [split [read $channel] \n] {
        if {[string match "## Results*" $line]} { set inside 1 }
        if {!$inside || ![string match "| *" $line] || [string match "| Crossing*" $line] || [string match "|---*" $line]} continue
        if {[string match "## *" $line] && ![string match "## Results*" $line]} break
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        dict set results [join [lrange $cells 0 3] " | "] [list figures [lindex $cells 4] result [lindex $cells 6]]
    }
    close $channel
    return $results
}

proc expect_table {name folder expected} {
    global crossings scratch
    set output [file join $scratch crossings_$name.md]
    file delete $output
    lassign [run [list {*}$crossings $folder $output]] code text
    if {$code != 0} {
        report $name 0 "exit $code: [string range $text 0 300]"
        return
    }
    set results [crossing_results $output]
    if {[dict size $results] != [dict size $expected]} {
        report $name 0 "[dict size $results] lines in the table, expected [dict size $expected]"
        return
    }
    dict for {key want} $expected {
        if {![dict exists $results $key]} {
            report $name 0 "no line $key"
            return
        }
        set got [dict get $results $key]
        dict for {column value} $want {
            if {[dict get $got $column] ne $value} {
                report $name 0 "$key: $column '[dict get $got $column]', expected '$value'"
                return
            }
        }
    }
    report $name 1 ""
}

# A bad input must fail; where the table is still written, the case's line must say what went wrong.
proc expect_broken {name folder {key ""} {result ""}} {
    global crossings scratch
    set output [file join $scratch crossings_$name.md]
    file delete $output
    lassign [run [list {*}$crossings $folder $output]] code text
    if {$code == 0} {
        report $name 0 "exit 0 on a bad input"
        return
    }
    if {$key eq ""} {
        report $name 1 ""
        return
    }
    set results [crossing_results $output]
    if {![dict exists $results $key]} {
        report $name 0 "no line $key in the table"
    } elseif {![string match $result [dict get $results $key result]]} {
        report $name 0 "$key: result '[dict get $results $key result]', expected '$result'"
    } else {
        report $name 1 ""
    }
}

set cold "ss, 0 C, 1.98 V, res and cap high"
set hot "ff, 70 C, 1.62 V, res and cap low"
expect_table crossings_known crossings_known [dict create \
    "cold_high | train | slow | $cold" {figures {errors 1 hits, return_e 20 e} result {missed count_slow}} \
    "cold_high | train | fast | $cold" {figures {errors 0 hits, return_e 99.9 e} result met} \
    "hot_low | train | slow | $hot" {result met} \
    "hot_low | train | fast | $hot" {figures {errors 0 hits, return_e 100.1 e} result {missed return_any}} \
    "cold_high | loop | fast | $cold, cdet 5e-15" {figures {pm_deg 54.9 deg} result {missed margin}} \
    "cold_high | loop | fast | $cold, cdet 5e-14" {result met} \
    "hot_low | loop | fast | $hot, cdet 5e-15" {figures {pm_deg 55.1 deg} result met} \
    "hot_low | loop | fast | $hot, cdet 5e-14" {result met}]

expect_broken crossings_no_figure crossings_no_figure "cold_high | train | fast | $cold" "did not run: no line*"
expect_broken crossings_simulator_error crossings_simulator_error \
    "hot_low | loop | fast | $hot, cdet 5e-14" "did not run: ngspice: Error*"
expect_broken crossings_no_run crossings_no_run "hot_low | train | slow | $hot" "no run"
expect_broken crossings_missing_figure crossings_missing_figure \
    "cold_high | train | slow | $cold" "missed count_slow; not measured return_any"
expect_broken crossings_garbled_limit crossings_garbled_limit
expect_broken crossings_garbled_value crossings_garbled_value
expect_broken crossings_nan_value crossings_nan_value
expect_broken crossings_stray_line crossings_stray_line
expect_broken crossings_cut_short crossings_cut_short
expect_broken crossings_no_values crossings_no_values
expect_broken crossings_missing_folder crossings_no_such_case
