proc fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

# WAVEFORM FILES
# wrdata with one or more vectors: a time column before each.
proc read_columns {path count} {
    if {![file readable $path]} { fail "no file $path" }
    set channel [open $path]
    set rows {}
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {![string is double -strict [lindex $fields 0]]} {
            if {[llength $rows] == 0} continue
            close $channel
            fail "not a number in $path: $line"
        }
        if {[llength $fields] < 2 * $count} { close $channel; fail "short line in $path: $line" }
        set row {}
        foreach {time value} $fields {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                close $channel
                fail "not a number in $path: $line"
            }
            lappend row $value
        }
        lappend rows [list [lindex $fields 0] {*}$row]
    }
    close $channel
    if {[llength $rows] < 10} { fail "$path holds [llength $rows] points" }
    return $rows
}

# Time (s) at which column index crosses level between rows from and to, interpolated; -1 if never.
proc crossing {rows index level from to} {
    set step [expr {$to >= $from ? 1 : -1}]
    for {set i $from} {$i != $to} {incr i $step} {
        set a [lindex $rows $i]
        set b [lindex $rows [expr {$i + $step}]]
        set va [lindex $a $index]
        set vb [lindex $b $index]
        if {($va - $level) * ($vb - $level) <= 0 && $va != $vb} {
            set ta [lindex $a 0]
            set tb [lindex $b 0]
            return [expr {$ta + ($level - $va) / ($vb - $va) * ($tb - $ta)}]
        }
    }
    return -1
}

proc value_at {rows time} {
    set previous [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            if {$t1 == $t0} { return [lindex $row 1] }
            return [expr {[lindex $previous 1] + ($time - $t0) / ($t1 - $t0) * ([lindex $row 1] - [lindex $previous 1])}]
        }
        set previous $row
    }
    fail "no value at $time s"
}

# PULSE ON VOUT
# Baseline at the pulse's start t0 (s), which must have settled; the peak's row; figures in mV and ns
# from t0.
proc pulse_peak {rows t0} {
    set base [value_at $rows $t0]
    if {abs([lindex $rows 0 1] - $base) > 1e-4} {
        fail [format "vout moves %.3g V before the pulse: start not settled" [expr {[lindex $rows 0 1] - $base}]]
    }
    set top -1
    set highest -1e9
    set lowest 1e9
    set i 0
    foreach row $rows {
        if {[lindex $row 0] >= $t0} {
            if {[lindex $row 1] > $highest} { set highest [lindex $row 1]; set top $i }
            if {[lindex $row 1] < $lowest} { set lowest [lindex $row 1] }
        }
        incr i
    }
    if {$highest - $base <= $base - $lowest} { fail "vout falls further than it rises after the pulse: wrong polarity" }
    if {$top >= [llength $rows] - 1} { fail "vout still rises at the end of the run" }
    return [list $base $top [expr {($highest - $base) * 1e3}] [expr {([lindex $rows $top 0] - $t0) * 1e9}]]
}

# 300 e delta-like pulse: height, peak time, 50% on the rise, 90%, 50% and 10% on the return.
proc delta_figures {rows t0} {
    lassign [pulse_peak $rows $t0] base top height peak_ns
    set first 0
    while {[lindex $rows $first 0] < $t0} { incr first }
    set level [expr {$base + $height / 2e3}]
    set rise50 [crossing $rows 1 $level $first $top]
    set figures [list amp300_mv $height peak300_ns $peak_ns]
    if {$rise50 < 0} { fail "no 50% point on the rise" }
    lappend figures rise50_300_ns [expr {($rise50 - $t0) * 1e9}]
    foreach share {0.9 0.5 0.1} name {fall90_300_ns fall50_300_ns fall10_300_ns} {
        set at [crossing $rows 1 [expr {$base + $share * $height / 1e3}] $top [expr {[llength $rows] - 1}]]
        if {$at < 0} { fail "vout does not return to [expr {$share * 100}]% of its peak" }
        lappend figures $name [expr {($at - $t0) * 1e9}]
    }
    return $figures
}

# 50 000 e pad pulse: the ceiling, and the return's slope from 250 to 125 mV above the baseline.
proc return_figures {rows t0} {
    lassign [pulse_peak $rows $t0] base top height peak_ns
    if {$height < 300} { fail [format "the 50000 e pulse reaches only %.1f mV" $height] }
    set last [expr {[llength $rows] - 1}]
    set upper [crossing $rows 1 [expr {$base + 0.25}] $top $last]
    set lower [crossing $rows 1 [expr {$base + 0.125}] $top $last]
    if {$upper < 0 || $lower < 0} { fail "the 50000 e pulse does not return through 250 and 125 mV" }
    return [list clip_mv $height slope_mv_per_ns [expr {125.0 / (($lower - $upper) * 1e9)}]]
}

proc row_at {rows time} {
    set i 0
    foreach row $rows { if {[lindex $row 0] >= $time} { return $i }; incr i }
    return [expr {[llength $rows] - 1}]
}

# DISCRIMINATOR
# rows: time, vin, hit, vth, dvdd. Trips from the slow ramps (slope s, V/s) between ramp_up and
# ramp_down and before steps; the delay's constant part and overdrive area from the two rising steps,
# the fall delay from the step down. The trips and the delays depend on each other, so three passes.
proc disc_figures {rows ramp_up ramp_down steps slope} {
    set last [expr {[llength $rows] - 1}]
    set half [expr {[lindex $rows 0 4] / 2.0}]
    lassign [lindex $steps] step1 step2 step_down
    set up [row_at $rows $ramp_up]
    set down [row_at $rows $ramp_down]
    set first_step [row_at $rows $step1]
    set second_step [row_at $rows $step2]
    set falling_step [row_at $rows $step_down]
    if {[lindex $rows $up 2] > $half} { fail "hit is high before the ramp up" }
    set rise_at [crossing $rows 2 $half $up $down]
    set fall_at [crossing $rows 2 $half $down $first_step]
    if {$rise_at < 0 || $fall_at < 0} { fail "hit does not switch on the slow ramps" }
    set vth [value_at [lmap row $rows {list [lindex $row 0] [lindex $row 3]}] $rise_at]
    set rise_v [value_at $rows $rise_at]
    set fall_v [value_at $rows $fall_at]
    set hits {}
    foreach from [list $first_step $second_step] to [list $second_step $falling_step] {
        set at [crossing $rows 2 $half $from $to]
        if {$at < 0} { fail "hit does not rise on a step" }
        lappend hits $at
    }
    set drop [crossing $rows 2 $half $falling_step $last]
    if {$drop < 0} { fail "hit does not fall after the step down" }

    set delay 0.0
    set area 0.0
    set fall_delay 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set trip_rise [expr {$rise_v - $vth - sqrt(2.0 * $area * $slope) - $slope * $delay}]
        set trip_fall [expr {$fall_v - $vth + $slope * $fall_delay}]
        set trip [expr {$vth + $trip_rise}]
        # overdrive area of each step up to a time, in V s
        set areas {}
        foreach from [list $first_step $second_step] hit $hits {
            set sums {}
            set sum 0.0
            for {set i $from} {[lindex $rows $i 0] <= $hit && $i < $last} {incr i} {
                set next [expr {$i + 1}]
                set over [expr {max([lindex $rows $i 1] - $trip, 0.0)}]
                set over_next [expr {max([lindex $rows $next 1] - $trip, 0.0)}]
                set sum [expr {$sum + ($over + $over_next) / 2 * ([lindex $rows $next 0] - [lindex $rows $i 0])}]
                lappend sums [list [lindex $rows $next 0] $sum]
            }
            lappend areas $sums
        }
        # the constant delay d at which both steps had built the same area by hit - d
        set low 0.0
        set high [expr {min([lindex $hits 0] - $step1, [lindex $hits 1] - $step2)}]
        for {set i 0} {$i < 40} {incr i} {
            set middle [expr {($low + $high) / 2}]
            set a1 [value_at [lindex $areas 0] [expr {[lindex $hits 0] - $middle}]]
            set a2 [value_at [lindex $areas 1] [expr {[lindex $hits 1] - $middle}]]
            if {$a1 < $a2} { set low $middle } else { set high $middle }
        }
        set delay $middle
        set area [value_at [lindex $areas 1] [expr {[lindex $hits 1] - $delay}]]
        set fall_cross [crossing $rows 1 [expr {$vth + $trip_fall}] $falling_step $last]
        if {$fall_cross < 0} { fail "vin does not cross the falling trip on the step down" }
        set fall_delay [expr {$drop - $fall_cross}]
    }
    if {$area <= 0 || $fall_delay < 0} { fail "no discriminator delay measured" }
    return [list trip_rise_mv [expr {$trip_rise * 1e3}] trip_fall_mv [expr {$trip_fall * 1e3}] \
        delay_ns [expr {$delay * 1e9}] delay_area_mv_ns [expr {$area * 1e12}] fall_delay_ns [expr {$fall_delay * 1e9}]]
}

proc read_figure {path name} {
    if {![file readable $path]} { fail "no file $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "(?:^|\n)\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in $path"
    }
    return $value
}

# RUNS
proc ngspice {folder name include fast extra} {
    global env root
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "popfe model runs: $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root benches $include]"
    puts $channel ".param fast=$fast vdd=$env(SIGNOFF_VDD) $extra"
    puts $channel ".end"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >$name.log 2>@1} message]
    cd $here
    set log [file join $folder $name.log]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status || [regexp -nocase {(^|\n)\s*error|simulation interrupted|quit 1|doAnalyses} $text]} {
        fail "ngspice failed in $deck (see $log)"
    }
}

proc run_model {folder} {
    global root
    set figures {}
    foreach fast {1 0} mode {fast slow} {
        set here [file join $folder $mode]
        ngspice $here channel model_channel.spice $fast ""
        set idle [read_figure [file join $here model_idle.txt] idle_v]
        foreach {name value} [delta_figures [read_columns [file join $here model_delta300.dat] 1] 200e-9] {
            lappend figures ${name}_$mode $value
        }
        foreach {name value} [return_figures [read_columns [file join $here model_pulse50k.dat] 1] 200e-9] {
            lappend figures ${name}_$mode $value
        }
        lassign [pulse_peak [read_columns [file join $here model_pulse4000.dat] 1] 200e-9] base top height peak_ns
        dict set transistor $mode $peak_ns
        lappend figures base_v_$mode $idle

        ngspice $here noise model_noise.spice $fast ""
        set vnoise [read_figure [file join $here model_noise.txt] vnoise_uv]
        lappend figures noise_mv_$mode [expr {$vnoise / 1e3}]
        set median [read_figure [file join $here model_noise.txt] median_hz]
        lappend figures noise_ns_$mode [expr {1e9 / (2 * 3.14159265358979 * $median)}]
        dict set enc $mode [expr {$vnoise / 1e3 / ([dict get $figures amp300_mv_$mode] / 300.0)}]

        ngspice $here disc model_disc.spice $fast "vthv=[expr {$idle + 0.027}]"
        set rows [read_columns [file join $here model_disc.dat] 4]
        foreach {name value} [disc_figures $rows 2.6e-6 8e-6 {20e-6 22e-6 23e-6} 4e3] {
            lappend figures ${name}_$mode $value
        }
    }
    return [list $figures $transistor $enc]
}

proc icarus {folder name sources arguments} {
    global root
    set binary [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -o $binary {*}[lmap source $sources {file join $root model $source}] 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} output]} { fail "vvp $name: $output" }
    if {[regexp {FATAL|ERROR} $output]} { fail "vvp $name: $output" }
    return $output
}

proc figures_of {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

# MAIN
set root [pwd]
if {$argc > 0} {
    # one measurement on a file, for the tests
    lassign $argv what path
    switch -- $what {
        delta { set result [delta_figures [read_columns $path 1] [lindex $argv 2]] }
        return { set result [return_figures [read_columns $path 1] [lindex $argv 2]] }
        peak {
            lassign [pulse_peak [read_columns $path 1] [lindex $argv 2]] base top height peak_ns
            set result [list peak_ns $peak_ns height_mv $height]
        }
        disc { set result [disc_figures [read_columns $path 4] {*}[lrange $argv 2 end]] }
        default { fail "usage: tclsh benches/model.tcl \[delta|return|peak|disc FILE ...\]" }
    }
    foreach {name value} $result { puts "$name = $value" }
    exit 0
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set folder $env(SIGNOFF_DIR)
lassign [run_model $folder] figures transistor enc

set path [file join $folder model_figures.txt]
set channel [open $path w]
foreach {name value} $figures { puts $channel "$name $value" }
close $channel
set params [file join $folder popfe.params]
puts [icarus $folder fit {popfe_model.sv popfe_fit.sv} [list +figures=$path +params=$params]]

# ENC beside the constants, for the S-curves
set channel [open $params a]
foreach mode {fast slow} { puts $channel "# enc_${mode}_e [dict get $enc $mode]" }
close $channel

set output [icarus $folder runs {popfe_model.sv popfe_runs.sv} [list +params=$params +job=peak +noise=0]]
set model [figures_of $output]
foreach mode {fast slow} {
    set key model_peak_${mode}_ns
    if {![dict exists $model $key]} { fail "the model printed no $key" }
    set ours [dict get $model $key]
    set theirs [dict get $transistor $mode]
    puts "tran_peak_${mode}_ns = $theirs"
    puts "$key = $ours"
    puts "peak_err_${mode}_pct = [expr {abs($ours - $theirs) / $theirs * 100}]"
    puts "enc_${mode}_e = [dict get $enc $mode]"
}
set output [icarus $folder runs {popfe_model.sv popfe_runs.sv} [list +params=$params +job=pulse +noise=0]]
puts $output
