set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc run {command} {
    set status [catch {exec {*}$command 2>@1} output options]
    set code 0
    if {$status} {
        set code 1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} { set code [lindex $error 2] }
    }
    return [list $code $output]
}

proc expect_figures {name command expected} {
    lassign [run $command] code output
    if {$code != 0} {
        report $name 0 "exit $code: [string range $output 0 300]"
        return
    }
    set got [figures $output]
    foreach {figure value tolerance} $expected {
        if {![dict exists $got $figure]} {
            report $name 0 "no $figure printed"
            return
        }
        if {abs([dict get $got $figure] - $value) > $tolerance} {
            report $name 0 "$figure = [dict get $got $figure], expected $value within $tolerance"
            return
        }
    }
    report $name 1 ""
}

proc expect_failure {name command forbidden} {
    lassign [run $command] code output
    set got [figures $output]
    if {$code == 0} {
        report $name 0 "exit 0 on a bad input"
    } elseif {[dict exists $got $forbidden]} {
        report $name 0 "printed $forbidden on a bad input"
    } else {
        report $name 1 ""
    }
}

# HIT COUNT AND RETURN OF THE TRAIN
set hits [list tclsh [file join $root benches hits.tcl]]
expect_figures train_clean [list {*}$hits $cases/train_clean] {errors 0 0 missed 0 0 extra 0 0 return_e 0 0.01}
expect_figures train_missed_doubled [list {*}$hits $cases/train_missed_doubled] {errors 2 0 missed 1 0 extra 1 0}
expect_figures train_early_hit [list {*}$hits $cases/train_early_hit] {errors 1 0 missed 0 0 extra 1 0}
expect_figures train_return_high_first [list {*}$hits $cases/train_return_high_first] {return_e 100 0.5}
expect_figures train_return_high_last [list {*}$hits $cases/train_return_high_last] {return_e 100 0.5}
expect_figures train_return_negative [list {*}$hits $cases/train_return_negative] {return_e 100 0.5}
expect_failure train_garbled [list {*}$hits $cases/train_garbled] errors
expect_failure train_nan [list {*}$hits $cases/train_nan] errors
expect_failure train_no_gain [list {*}$hits $cases/train_no_gain] errors
expect_failure train_missing_folder [list {*}$hits $cases/no_such_case] errors

# TIAN'S PROBE
cd $cases
expect_figures tian_two_pole {ngspice -b tian_two_pole.spice} {pm_deg 51.83 0.2 ugf_hz 7.8615e6 4e4}
expect_figures tian_double_gain {ngspice -b tian_double_gain.spice} {pm_deg 38.67 0.2 ugf_hz 1.2502e7 6e4}
expect_failure tian_positive_feedback {ngspice -b tian_positive_feedback.spice} pm_deg
expect_failure tian_no_crossing {ngspice -b tian_no_crossing.spice} pm_deg

# MEASUREMENTS OF THE OTHER BENCHES
foreach file [lsort [glob -nocomplain -directory [file join $root tests] *_tests.tcl]] {
    cd $cases
    source $file
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
